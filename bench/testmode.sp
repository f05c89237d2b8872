Test mode: four forced codes against the converter's own end points

.include ../spice/adc_analog.spice
.include tap.spice
.include ../spice/sar_logic_cosim.spice

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Ten conversions: the end points at 5% and 95% in normal mode, then forced codes
* 128, 384, 640 and 896, each with the tap 2 LSB below and 2 LSB above its ideal edge,
* which keeps the held top plate far inside the 1.1 V window. Tap and pins move just
* after each done edge, in the next sampling phase.
* End of the first sampling phase: reset released at 100 ns and synchronised on two
* rising edges, start taken at 250 ns, then six sampling cycles
.param first_sample=0.625u
.param move={first_sample + 0.64u}
.param edge=20n
vsource source 0 pwl(0 0.25 {move} 0.25 {move + edge} 4.75
+ {move + 1u} 4.75 {move + 1u + edge} 0.615234 {move + 2u} 0.615234 {move + 2u + edge} 0.634766
+ {move + 3u} 0.634766 {move + 3u + edge} 1.865234 {move + 4u} 1.865234 {move + 4u + edge} 1.884766
+ {move + 5u} 1.884766 {move + 5u + edge} 3.115234 {move + 6u} 3.115234 {move + 6u + edge} 3.134766
+ {move + 7u} 3.134766 {move + 7u + edge} 4.365234 {move + 8u} 4.365234 {move + 8u + edge} 4.384766)
xtap source tap 0 tap_divider

* Test pins: test_mode from the third conversion on; code bits 7, 8 and 9 as the codes need.
* The controller takes test_mode on the edge that starts a conversion, so the pin rises in
* the middle of the second conversion.
vmode mode_pin 0 pwl(0 0 {move + 0.5u} 0 {move + 0.5u + 1n} {dvdd})
rmode mode_pin test_mode 50
vbit7 bit7_pin 0 pwl(0 0 {move + 1u} 0 {move + 1u + 1n} {dvdd})
rbit7 bit7_pin test_code7 50
vbit8 bit8_pin 0 pwl(0 0 {move + 3u} 0 {move + 3u + 1n} {dvdd} {move + 5u} {dvdd} {move + 5u + 1n} 0
+ {move + 7u} 0 {move + 7u + 1n} {dvdd})
rbit8 bit8_pin test_code8 50
vbit9 bit9_pin 0 pwl(0 0 {move + 5u} 0 {move + 5u + 1n} {dvdd})
rbit9 bit9_pin test_code9 50

* Pins: 16 MHz clock with 1 ns edges through 50 Ohm, reset released at 100 ns, start held high
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 100n 0 101n {dvdd})
rstart start_pin start 50
vlow low 0 0

* Controller and analog path
xlogic dvdd 0 clk rst_n start low test_mode test_code9 test_code8 test_code7 low low low low low low low cmp
+ sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_logic
xana avdd dvdd 0 vref tap sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd cmp adc_analog

* Start the comparator's output latch and the top plate as the convert deck does
.ic v(xana.xcmp.q)=0 v(xana.top)=0

* Solve as the convert deck does, with the trapezoidal rule, KLU, reltol 2e-3 and steps of
* at most 2 ns
.options method=trap reltol=2e-3 klu
.save v(source) v(sample) v(done) v(strobe) v(test_mode) v(cmp_raw) v(xana.top) v(xana.vcm)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.5n {first_sample + 9.75u} 0 2n

.control
set num_threads=1
run
rusage time
let tap = v(source) * 0.5
let residue = v(xana.top) - v(xana.vcm)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt tap sample done strobe test_mode cmp_raw residue code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
