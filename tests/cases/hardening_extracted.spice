* ==========================================================================
* hardening_extracted.spice  Two-inverter latch in the form of an extraction
* ==========================================================================

* Net names in lower case and wiring capacitors, as Magic writes them
.subckt hardening_latch N1 N2 VDD VSS
X0 n2 n1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.5u l=0.13u
X1 n2 n1 VDD VDD sg13_lv_pmos ad=0.2p pd=2.3u as=0.2p ps=2.3u w=1u l=0.13u
X2 n1 n2 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.5u l=0.13u
X3 n1 n2 VDD VDD sg13_lv_pmos ad=0.2p pd=2.3u as=0.2p ps=2.3u w=1u l=0.13u
C0 n1 VSS 0.51f
C1 n2 VSS 0.48f
.ends
