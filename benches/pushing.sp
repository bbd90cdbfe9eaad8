* pushing: frequency at the reset code at the corner's own supply, at 2.7 V and at 3.6 V
.param vsup = {vdd} ramp_us = 0 t_en_us = 0.05 code = 96
.include benches/macro_fixture.inc
.include benches/frequency_dut.inc
.csparam supply = {vdd}

* The figure is set by the frequency-setting blocks alone, so the phase path is left out. Each
* supply's run starts from its own settled operating point.
.tran 20p 1u 0 {step_bound}
.save v(clk_trim) v(xdut.vdd_int) v(xdut.pbias)

.control
* Each run's plot hides the last run's vectors, so figures are kept in shell variables.
set own = "$&supply"
foreach volts $own 2.7 3.6
  alterparam vsup = $volts
  reset
  run

  * three windows of seven cycles from 0.1 us after en, to show any settling
  let k = 0
  while k < 3
    let from = 0.15e-6 + k * 0.25e-6
    meas tran first when v(clk_trim)=0.6 rise=1 td=$&from
    meas tran last when v(clk_trim)=0.6 rise=8 td=$&from
    let window = 7 / (last - first) / 1e6
    echo "window_mhz = $&window"
    let k = k + 1
  end
  meas tran rail avg v(xdut.vdd_int) from=$&first to=$&last
  meas tran mirror avg v(xdut.pbias) from=$&first to=$&last
  echo "vdd_int_v = $&rail"
  echo "pbias_v = $&mirror"
  echo "freq_mhz = $&window"
  if $volts = 2.7
    set low = "$&window"
  end
  if $volts = 3.6
    set high = "$&window"
  end
end

let low = $low
let high = $high
let step = 100 * (high / low - 1)
let pushing = step / 0.9
echo "freq_mhz_2v7 = $&low"
echo "freq_mhz_3v6 = $&high"
echo "step_pct = $&step"
echo "pct_per_v = $&pushing"
.endc
.end
