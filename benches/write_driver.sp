write_driver pull-up and pull-down impedance at VDDQ/2

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vpad pad 0 {vddq/2}
Vdin din 0 0
Voe oe 0 {vdd}
Xdriver pad din oe vdd vddq 0 write_driver

.control
* Waits for one of the machine's ngspice slots, which is held until this run exits
shell python3 $ROOT/chrono_slice/slots.py
set num_threads=1

* PULL-DOWN, DIN LOW
op
let pulldown = v(pad) / (-i(vpad))
let high_level = v(vdd)
echo "pulldown_ohm = $&pulldown"

* PULL-UP, DIN HIGH
alter vdin dc = $&high_level
op
let pullup = (v(vddq) - v(pad)) / i(vpad)
echo "pullup_ohm = $&pullup"
.endc

.end
