lipreg trim drift: code found at one end of the temperature range, used at the other
.include ../spice/lipreg_erramp.spice
.param vdd=1.8 iload=1m
.param cal=0 b4=1 b3=0 b2=0 b1=0 b0=0

vin vin_source 0 {vdd}
rin vin_source vin 0.5
vref vref_source 0 0.6
rref vref_source vref 200k
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 1u
vhigh high_source 0 {vdd}
rhigh high_source high 1k

* TRIM AND CAL FROM THE BENCH
vcal cal_source 0 {cal*vdd}
rcal cal_source cal 1k
vt4 t4_source 0 {b4*vdd}
rt4 t4_source t4 1k
vt3 t3_source 0 {b3*vdd}
rt3 t3_source t3 1k
vt2 t2_source 0 {b2*vdd}
rt2 t2_source t2 1k
vt1 t1_source 0 {b1*vdd}
rt1 t1_source t1 1k
vt0 t0_source 0 {b0*vdd}
rt0 t0_source t0 1k

xcore vin 0 vref fbdiv ibias high cal t0 t1 t2 t3 t4 vout n2 nb lipreg_erramp
xpass vin 0 vout n2 cal high lipreg_pass
xdiv vout fbdiv pgtap 0 lipreg_divider
xlatch vin 0 n2 0 cal cmp lipreg_latch
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85 MF=100 m=100
* A resistive load lets VOUT rest at 0 V in the CAL operating points, as in
* the whole circuit. A current source would pull it below VSS.
rload vout 0 {1.2/iload}

.control
save v(vout) v(n2) v(vin)

* SEARCH AT EACH END
* The search mirrors the controller: with CAL high, a trial bit is kept
* while n2 sits above mid-rail. Each trial is a fresh operating point.
let temps = vector(2)
let temps[0] = 0
let temps[1] = 85
let codes = vector(2)
let errors = vector(4)
let steps = vector(2)
let bottoms = vector(2)
let index = 0
while index < 2
  let t = temps[index]
  let code = 0
  let weight = 16
  while weight >= 1
    let trial = code + weight
    let on4 = floor(trial / 16)
    let on3 = floor(trial / 8) - 2 * floor(trial / 16)
    let on2 = floor(trial / 4) - 2 * floor(trial / 8)
    let on1 = floor(trial / 2) - 2 * floor(trial / 4)
    let on0 = trial - 2 * floor(trial / 2)
    alterparam cal = 1
    alterparam b4 = $&on4
    alterparam b3 = $&on3
    alterparam b2 = $&on2
    alterparam b1 = $&on1
    alterparam b0 = $&on0
    reset
    option temp = $&t
    op
    if v(n2) > v(vin) / 2
      let code = trial
    end
    let weight = weight / 2
  end
  let codes[index] = code
  let index = index + 1
end

* ERROR AT BOTH ENDS WITH EACH CODE
* errors: cold code at 0 C, cold code at 85 C, hot code at 85 C, hot code at 0 C
let index = 0
while index < 4
  let which = floor(index / 2)
  let code = codes[which]
  let t = temps[which]
  if index = 1
    let t = temps[1]
  end
  if index = 3
    let t = temps[0]
  end
  let on4 = floor(code / 16)
  let on3 = floor(code / 8) - 2 * floor(code / 16)
  let on2 = floor(code / 4) - 2 * floor(code / 8)
  let on1 = floor(code / 2) - 2 * floor(code / 4)
  let on0 = code - 2 * floor(code / 2)
  alterparam cal = 0
  alterparam b4 = $&on4
  alterparam b3 = $&on3
  alterparam b2 = $&on2
  alterparam b1 = $&on1
  alterparam b0 = $&on0
  reset
  option temp = $&t
  op
  let errors[index] = 1000 * (v(vout) - 1.2)
  let index = index + 1
end

* TRIM STEP AT EACH END
* The mean step between codes 0 and 31 with the loop closed. A kept code d
* steps from mid-scale moves VOUT by d times the change of the step when the
* die changes temperature, which the samples, near mid-scale, barely show.
let index = 0
while index < 2
  let t = temps[index]
  alterparam cal = 0
  alterparam b4 = 0
  alterparam b3 = 0
  alterparam b2 = 0
  alterparam b1 = 0
  alterparam b0 = 0
  reset
  option temp = $&t
  op
  let bottoms[index] = v(vout)
  alterparam b4 = 1
  alterparam b3 = 1
  alterparam b2 = 1
  alterparam b1 = 1
  alterparam b0 = 1
  reset
  option temp = $&t
  op
  let steps[index] = 1000 * (v(vout) - bottoms[index]) / 31
  let index = index + 1
end

let code_cold = codes[0]
let code_hot = codes[1]
let err_cold_mv = errors[0]
let err_warmed_mv = errors[1]
let err_hot_mv = errors[2]
let err_cooled_mv = errors[3]
let step_cold_mv = steps[0]
let step_hot_mv = steps[1]
let end_code_drift_mv = 16 * (step_hot_mv - step_cold_mv)

* A part at the trim's specified reach, 15 mV at the input, is 30 mV at VOUT
* and takes that many cold steps.
let reach_codes = 30 / step_cold_mv
let reach_drift_mv = reach_codes * (step_hot_mv - step_cold_mv)
print code_cold code_hot err_cold_mv err_warmed_mv err_hot_mv err_cooled_mv
print step_cold_mv step_hot_mv end_code_drift_mv reach_codes reach_drift_mv
.endc
.end
