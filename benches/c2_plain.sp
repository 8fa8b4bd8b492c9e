* ==========================================================================
* c2_plain.sp  Plain weak-feedback C-element, reference of the c2 study
* ==========================================================================

* Z holds !Y. The input stacks are those of avr_c2_x1, the output inverter
* has the sizes of avr_inv_x1, and a minimum inverter keeps Z.
.subckt c2_plain A B Y VDD VSS

* input stacks on Z
XMPA PS A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMPB Z B PS VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMNA Z A NS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMNB NS B VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1

* output inverter
XMN Y Z VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP Y Z VDD VDD sg13_lv_pmos w=1.43u l=0.13u ng=1 m=1

* keeper
XMKN Z Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMKP Z Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
