First conversion after a long idle

.include ../spice/adc_analog.spice
.include tap.spice
.include ../spice/sar_logic_cosim.spice

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Tap held at one level through the run
.param idle_tap=0.125
.param top_start=0
vsource source 0 {2 * idle_tap}
xtap source tap 0 tap_divider

* Start the held top plate where a long idle leaves it. The switch is open from the start,
* because the controller holds sample low in reset and when idle.
.ic v(xana.top)={top_start} v(xana.xcmp.q)=0

* Pins: 16 MHz clock with 1 ns edges through 50 Ohm, reset released at 100 ns, start raised
* at 400 ns and held, so the first conversion samples from 437.5 to 812.5 ns and the second
* follows it undisturbed
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 400n 0 401n {dvdd})
rstart start_pin start 50
vlow low 0 0

* Controller and analog path
xlogic dvdd 0 clk rst_n start low low low low low low low low low low low low cmp sample strobe
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_logic
xana avdd dvdd 0 vref tap sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd cmp adc_analog

* Solve as the convert deck does, with the trapezoidal rule, KLU, reltol 2e-3 and steps of
* at most 2 ns
.options method=trap reltol=2e-3 klu
.save v(source) v(sample) v(done) v(xana.top) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.5n 2.6u 0 2n

.control
set num_threads=1
run
rusage time
let tap = v(source) * 0.5
let top = v(xana.top)
set wr_singlescale
set wr_vecnames
wrdata idle.txt tap top sample done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
