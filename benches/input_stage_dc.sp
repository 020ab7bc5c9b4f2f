input_stage large-signal compression against the pad levels

Vvdd vdd 0 {vdd}
Vvddq vddq 0 {vddq}
Vref vref 0 {0.7*vddq}
Vpad pad 0 {0.7*vddq}
Vboost0 boost0 0 0
Vboost1 boost1 0 0
Vcal cal_short 0 0
Xstage pad vref outp outn boost0 boost1 cal_short vdd 0 input_stage

* COMPARATOR LOAD
Cloadp outp 0 48f
Cloadn outn 0 48f

.control
* Waits for one of the machine's ngspice slots, which is held until this run exits
shell python3 $ROOT/chrono_slice/slots.py
set num_threads=1

* LEVELS
op
let vref_level = v(vref)
set vref_level = $&vref_level
let top = v(vddq)
let pad_low = v(vddq) * 34 / (34 + 48)
let pad_high = v(vddq)
echo "pad_low_v = $&pad_low"
echo "pad_high_v = $&pad_high"

* SWEEP
dc vpad 0.55 $&top 0.001
let gain = deriv(v(outp) - v(outn))
let near = abs(v(pad) - $vref_level) le 0.0011
let gain_vref = mean(gain * near) / mean(near)
echo "gain_at_vref = $&gain_vref"
let tail = vecmin(v(xstage.sourcep))
if vecmin(v(xstage.sourcen)) < tail
  let tail = vecmin(v(xstage.sourcen))
end
echo "tail_vds_min_v = $&tail"

* COMPRESSION POINTS
* A side that stays within 1 dB or 3 dB over the whole sweep prints no figure for it.
let below = v(pad) lt $vref_level
let above = v(pad) gt $vref_level
let limit1 = gain_vref * 10^(-1/20)
let limit3 = gain_vref * 10^(-3/20)
let low1 = below * (gain lt limit1)
let high1 = above * (gain lt limit1)
let low3 = below * (gain lt limit3)
let high3 = above * (gain lt limit3)
if vecmax(low1) > 0
  let point = vecmax(low1 * v(pad))
  echo "compress1db_low_v = $&point"
end
if vecmax(high1) > 0
  let point = vecmin(high1 * v(pad) + (1 - high1) * 10)
  echo "compress1db_high_v = $&point"
end
if vecmax(low3) > 0
  let point = vecmax(low3 * v(pad))
  echo "compress3db_low_v = $&point"
end
if vecmax(high3) > 0
  let point = vecmin(high3 * v(pad) + (1 - high3) * 10)
  echo "compress3db_high_v = $&point"
end
.endc

.end
