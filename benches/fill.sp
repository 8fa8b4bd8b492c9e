* avr_fill supply current
* ==========================================================================
* fill.sp  Supply current into avr_fill
* ==========================================================================

* The extracted fill holds no device, and the extraction leaves out the junction
* of the P-band NWell to the substrate, so the figure is that of the extracted
* netlist alone.
Vdd vdd 0 {vdd}
Vss vss 0 0
Xfill vdd vss avr_fill

.control
op
let idd_na = -i(Vdd) * 1e9
echo "idd_na = $&idd_na"
.endc

.end
