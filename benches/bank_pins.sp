bank_pins: R0 from the iin pin to the vss pin, the bank alone

* The short bench of signoff/bank.toml: with en low R0 is on whatever the
* selects say; 2 mA (full scale) from the iin pin to the vss pin. On the
* capacitance extraction the pins meet the devices with no wiring resistance
* (that is scripts/bank_wiring.py's figure); this judges the drawn R0 and its
* drivers (en = 0 turns it on through the whole select and gate chain).

* ---- include ----
* signoff supplies the corner's models, .temp, the param vdd and the cell bank.

* ---- parameters ----
.param ibig=2m

* ---- force ----
Vdd vdd 0 {vdd}
Ven en 0 0
Vs0 s0 0 0
Vs1 s1 0 {vdd}
Vs2 s2 0 0
Vs3 s3 0 0
Vs4 s4 0 0
Vs0h s0h 0 0
Vs1h s1h 0 {vdd}
Vs2h s2h 0 0
Vs3h s3h 0 0
Vs4h s4h 0 0
Iin 0 iin {ibig}
Vam iin iinb 0

* ---- DUT ----
xb iinb s0 s1 s2 s3 s4 s0h s1h s2h s3h s4h en vdd 0 bank

* ---- measures ----
* in .control, from the operating point

* ---- probe ----
.save v(iin) i(vam) v(xb.g0)

* ---- control ----
.control
set num_threads=1
op
let ib = i(vam)
let vg = v(xb.g0)
let vi = v(iin)
let r0 = vi / ib
let vi_mv = vi * 1e3
echo "r0_pins_ohm = $&r0"
echo "iin_2ma_mv = $&vi_mv"
echo "g0_v = $&vg"
.endc

.end
