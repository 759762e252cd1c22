dev_seq sequencer co-simulation
* ------------------------------------------------------------------------------
* dev_seq.sp  Sequencer co-simulation against the cycle table
* ------------------------------------------------------------------------------
* By hand, from the project root after make rtl:  ROOT=$PWD ngspice -b benches/dev_seq.sp

.param vdd=1.8
.param tclk=5u
.param tedge=10n

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

.include $ROOT/build/rtl/ona_seq.cosim.spice

* A bridge with a band between in_low and in_high reports an unknown level
* inside it, and Icarus counts 0-X-1 as two rising edges. A single threshold
* keeps every clock edge one edge.
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise={tedge} t_fall={tedge}

aseq_in [clk rst_n run] [d_clk d_rst_n d_run] seq_in
aseq [d_clk d_rst_n d_run] [d_wake d_cath d_anod d_seg3 d_seg2 d_seg1 d_seg0 d_rot1 d_rot0] ona_seq
aseq_out [d_wake d_cath d_anod d_seg3 d_seg2 d_seg1 d_seg0] [wake cath anod seg3 seg2 seg1 seg0] seq_out

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* The first clock edge falls inside reset, because the flops reset only on an
* edge and RST_N is already low at time zero.
vvdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 1u {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk clk_s clk 1k
cclk clk 0 50f
vrst rst_n 0 pwl(0 0 2u 0 {2u+tedge} {vdd})
vrun run 0 {vdd}

.control
set num_threads=1
tran 0.5u 700u

* ------------------------------------------------------------------------------
* Phase edges of the first pulse
* ------------------------------------------------------------------------------

let half = v(vdd)[0] / 2
let missing = 0
let t_wake = -1
let t_wake2 = -1
let t_cath = -1
let t_cath_end = -1
let t_split = -1
let t_anod = -1
let t_anod_end = -1
let t_sleep = -1
meas tran t_wake when v(wake)=$&half rise=1
meas tran t_wake2 when v(wake)=$&half rise=2
meas tran t_cath when v(cath)=$&half rise=1
meas tran t_cath_end when v(cath)=$&half fall=1
meas tran t_split when v(seg1)=$&half fall=1
meas tran t_anod when v(anod)=$&half rise=1
meas tran t_anod_end when v(anod)=$&half fall=1
meas tran t_sleep when v(wake)=$&half fall=1
foreach edge t_wake t_wake2 t_cath t_cath_end t_split t_anod t_anod_end t_sleep
  if $edge < 0
    echo "missing edge $edge"
    let missing = missing + 1
  end
end

* Durations are held to 50 ns, which leaves room for the bridge delays.
let timing_errors = 0
if missing = 0
  let period_us = (t_wake2 - t_wake) * 1e6
  let cath_delay_us = (t_cath - t_wake) * 1e6
  let cath_us = (t_cath_end - t_cath) * 1e6
  let split_us = (t_split - t_cath_end) * 1e6
  let gap_us = (t_anod - t_cath_end) * 1e6
  let anod_us = (t_anod_end - t_anod) * 1e6
  let sleep_delay_us = (t_sleep - t_anod_end) * 1e6
  print period_us cath_delay_us cath_us split_us gap_us anod_us sleep_delay_us
  let measured = vector(7)
  let measured[0] = period_us
  let measured[1] = cath_delay_us
  let measured[2] = cath_us
  let measured[3] = split_us
  let measured[4] = gap_us
  let measured[5] = anod_us
  let measured[6] = sleep_delay_us
  let table = vector(7)
  let table[0] = 300
  let table[1] = 10
  let table[2] = 50
  let table[3] = 5
  let table[4] = 10
  let table[5] = 200
  let table[6] = 5
  let timing_errors = 7 * mean(abs(measured - table) gt 0.05)
end
print missing timing_errors

* ------------------------------------------------------------------------------
* Cycle table
* ------------------------------------------------------------------------------

* Each line is sampled at the middle of every cycle from the first wake on.
* Cycle 0 starts at the first clock edge after reset (6 us).
linearize vdd wake cath anod seg0 seg1 seg2 seg3
let half = v(vdd)[0] / 2
let step = time[1] - time[0]
let start = 6u
let clock = 5u
let cycles = 0
let table_errors = 0
let cycle = 0
while cycle < 138
  let pulse = floor(cycle / 60)
  let position = cycle - 60 * pulse
  let awake = position lt 55
  let anodic_segment = pulse - 4 * floor(pulse / 4)
  let expect = vector(7)
  let expect[0] = awake
  let expect[1] = (position ge 2) and (position le 11)
  let expect[2] = (position ge 14) and (position le 53)
  let k = 0
  while k < 4
    let expect[3 + k] = awake and ((position lt 13) or (k eq anodic_segment))
    let k = k + 1
  end
  let index = floor((start + (cycle + 0.5) * clock) / step + 0.5)
  let seen = vector(7)
  let seen[0] = wake[index] gt half
  let seen[1] = cath[index] gt half
  let seen[2] = anod[index] gt half
  let seen[3] = seg0[index] gt half
  let seen[4] = seg1[index] gt half
  let seen[5] = seg2[index] gt half
  let seen[6] = seg3[index] gt half
  let mismatches = vecmax(abs(seen - expect))
  if mismatches > 0
    echo "cycle $&position of pulse $&pulse differs from the table"
    let table_errors = table_errors + 1
  end
  let cycles = cycles + 1
  let cycle = cycle + 1
end
print cycles table_errors
.endc

.end
