* power_up: supply ramps with en low, vref late or absent, latches and resampler started unsafe, en toggled
.include spice/ishi_tick.spice

.param ramp_us = 1
.param vref_case = 0
.param en_low = 0
.param code = 96

* en first rises 0.5 us after the ramp; a late vref starts 0.1 us after that and rises in 0.2 us.
* With vref late the first en window is longer: I_R climbs from its start-up level for about 0.5 us
* before bias_ok, and the first ph1 follows en by about 0.96 us at slow.
.param ton_us = {ramp_us + 0.5}
.param vref_start_us = {vref_case == 1 ? ton_us + 0.1 : 0}
.param vref_rise_us = {vref_case == 1 ? 0.2 : ramp_us}
.param vref_level = {vref_case == 2 ? 0 : 1.2}
.param first_us = {vref_case == 1 ? 1.7 : 0.8}

* four short runs whose lengths step by 5 ns, so that en falls at four points of the cycle
* The toggles are driven on the 1 us ramp only, with vref present or absent; on the 100 us ramp en rises
* once. With vref late they add nothing: by the first window's end vref has been up for 1.6 us and the
* macro stands as it does with vref present, whose run has them.
.param toggles = {ramp_us < 10 && en_low == 0 && vref_case != 1 ? 1 : 0}
.param on_us = 0.06
.param off_us = 0.15
.param r1 = {ton_us + first_us + off_us}
.param f1 = {r1 + on_us}
.param r2 = {f1 + off_us}
.param f2 = {r2 + on_us + 0.005}
.param r3 = {f2 + off_us}
.param f3 = {r3 + on_us + 0.010}
.param r4 = {f3 + off_us}
.param f4 = {r4 + on_us + 0.015}
.param en_level = {en_low == 1 ? 0 : vddd}
.param tstop_us = {en_low == 1 ? ramp_us + 1 : (toggles == 1 ? f4 + 0.2 : ton_us + first_us + 0.2)}

.param b7 = {floor(code/128)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b0 = {code - 2*floor(code/2)}

* both supplies ramp together
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
* 2 ohm, not the other benches' 0.5 ohm: with the shunt below it takes every run through (failure note
* "Bench traps met while building the benches"); at 0.3 mA it drops 0.6 mV
rsupply supply vdd 2
vdigital digital 0 pwl(0 0 {ramp_us*1u} {vddd})
rdigital digital vddd 1

* bandgap output
vreference reference 0 pwl(0 0 {vref_start_us*1u} 0 {(vref_start_us + vref_rise_us)*1u} {vref_level})
rreference reference vref 2k

* en from a vddd gate, low through the ramp; toggle points past tstop are never reached
venable enable 0 pwl(0 0 {ton_us*1u} 0 {ton_us*1u + 100p} {en_level}
+ {(ton_us + first_us)*1u} {en_level} {(ton_us + first_us)*1u + 100p} 0
+ {r1*1u} 0 {r1*1u + 100p} {en_level*toggles} {f1*1u} {en_level*toggles} {f1*1u + 100p} 0
+ {r2*1u} 0 {r2*1u + 100p} {en_level*toggles} {f2*1u} {en_level*toggles} {f2*1u + 100p} 0
+ {r3*1u} 0 {r3*1u + 100p} {en_level*toggles} {f3*1u} {en_level*toggles} {f3*1u + 100p} 0
+ {r4*1u} 0 {r4*1u + 100p} {en_level*toggles} {f4*1u} {en_level*toggles} {f4*1u + 100p} 0)
renable enable en 1k

vrange1 range1_drive 0 {b7*vddd}
vrange0 range0_drive 0 {b6*vddd}
vcode5 code5_drive 0 {b5*vddd}
vcode4 code4_drive 0 {b4*vddd}
vcode3 code3_drive 0 {b3*vddd}
vcode2 code2_drive 0 {b2*vddd}
vcode1 code1_drive 0 {b1*vddd}
vcode0 code0_drive 0 {b0*vddd}
rrange1 range1_drive range1 1k
rrange0 range0_drive range0 1k
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

* spread code 16, where the spread is off
vspread4 spread4_drive 0 {vddd}
vspread3 spread3_drive 0 0
vspread2 spread2_drive 0 0
vspread1 spread1_drive 0 0
vspread0 spread0_drive 0 0
rspread4 spread4_drive spread4 1k
rspread3 spread3_drive spread3 1k
rspread2 spread2_drive spread2 1k
rspread1 spread1_drive spread1 1k
rspread0 spread0_drive spread0 1k

xdut vdd 0 vddd vref en range1 range0 code5 code4 code3 code2 code1 code0 spread4 spread3 spread2 spread1 spread0 ph1 ph2 clk_trim ishi_tick

.csparam supply = {vdd}
.csparam vref_start = {vref_start_us}
.csparam case = {vref_case}
.csparam pulses = {en_low == 1 ? 0 : (toggles == 1 ? 5 : 1)}
.csparam enable_high = {vddd}

cph1 ph1 0 200f
cph2 ph2 0 200f
ctrim clk_trim 0 10f

* unsafe start: both latches leaning set and the en resampler leaning run
* A node can't sit above the unpowered n-well, so 0.5 V is the most that a state can hold at zero supply.
.ic v(xdut.q1)=0.5 v(xdut.xlatch1.qb)=0 v(xdut.q2)=0.5 v(xdut.xlatch2.qb)=0
+ v(xdut.xsplit.run1)=0.5 v(xdut.xsplit.run2)=0.5

* The chip's decoupling at the macro's supply pins. Without it the stiff vdd node stopped the run at the
* first ring edge after a quiet ramp (timestep too small), at step bounds of 5, 2 and 1 ns alike.
cdecap vdd 0 100p

* Step bound: twice the frequency benches' bound for the 1 us ramp, since this bench's figures are
* levels, overlaps and cycle counts, and 1 ns where the ring never runs (vref absent, or en held low).
* 10 ns for the 100 us ramp, where the ring stays parked until en: at 50 ns the run with vref late
* stopped at 18 us (timestep too small on vdd, as the resampler clear took hold at 0.6 V of supply),
* and at 20 ns two runs stopped at bias_ok's release.
.param ring_runs = {vref_case != 2 && en_low == 0 ? 1 : 0}
.tran 50p {tstop_us*1u} 0 {ramp_us > 10 ? 10e-9 : (ring_runs == 1 ? 2*step_bound : 1e-9)}

* A 1 Tohm shunt from every node to ground, a thousandth of one small device's junction leakage, and
* 2 ohm in rsupply (numerical traps, failure note "Bench traps met while building the
* benches"): without them the run at slow with vref late stopped at 100.99 us (timestep too small on
* vdd) as I_R rose through bias_ok's trip, at step bounds of 20 ns and 1 ns alike. The shunt alone
* stopped the run at fast on the 100 us ramp at 74.5 us, gmin at 1e-11 alone the latch-hold fault's run
* at slow at 1.24 us; with both changes all 21 runs and the fault's three went through.
.option rshunt=1e12
.csparam slow_ramp = {ramp_us > 10 ? 1 : 0}
.csparam ring_runs = {ring_runs}
.save v(ph1) v(ph2) v(en) v(xdut.vdd_int)

.control
* Gear for every run: the trapezoidal rule, damped or not, stopped runs on the stiff vdd node
* (failure note "Trapezoidal integration on the power-up bench"). trtol 3 in place of the default 7
* on the 100 us ramp and where the ring runs: with the ranged ladder, the 100 us ramp at typ stopped
* at bias_ok's release and the 1 us ramp at fast at an en toggle, both on vdd. The 1 us runs without
* the ring keep the default, under which the latch-hold fault's run at slow goes through.
if $&slow_ramp
  option method=gear reltol=1e-4 trtol=3
else
  if $&ring_runs
    option method=gear trtol=3
  else
    option method=gear
  end
end
run
meas tran vint_peak max v(xdut.vdd_int)
echo "vint_peak_v = $&vint_peak"
echo "supply_v = $&supply"
echo "vref_start_us = $&vref_start"
echo "vref_case = $&case"
echo "en_pulses = $&pulses"
echo "enable_v = $&enable_high"
wrdata power_up.dat v(ph1) v(ph2) v(en)
.endc
.end
