* fill.sp  Supply current into avr_fill
* ==========================================================================

Vdd vdd 0 {vdd}
Vss vss 0 0
Xfill vdd vss avr_fill

.control
op
let idd_na = -i(Vdd) * 1e9
echo "idd_na = $&idd_na"
.endc

.end
