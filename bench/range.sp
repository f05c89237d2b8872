Out-of-range taps, reset and power-down in mid-conversion

.include ../spice/adc_analog.spice
.include tap.spice
.include ../spice/sar_logic_cosim.spice

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Tap: 1.1 V, which lies away from the major code edges, then 0 V, 1.1 V, 2.5 V and 1.1 V
* to the end. Each level is moved just after done, in the next sampling phase.
* End of the first sampling phase: reset released at 100 ns and synchronised on two
* rising edges, start taken at 250 ns, then six sampling cycles
.param first_sample=0.625u
.param move={first_sample + 0.64u}
.param in_range=2.2
vsource source 0 pwl(0 {in_range} {move} {in_range} {move + 20n} 0
+ {move + 1u} 0 {move + 1.02u} {in_range} {move + 2u} {in_range} {move + 2.02u} 5
+ {move + 3u} 5 {move + 3.02u} {in_range})
xtap source tap 0 tap_divider

* Reset: rst_n low for 100 ns, 300 ns after the sixth sampling phase ended at 5.625 us, in
* the middle of the bit decisions. The controller takes start again on the third rising edge
* after the release, so the next sampling phase ends at 6.5625 us and its done comes at 7.1875 us.
.param reset_at=5.925u
.param reset_width=100n

* Power-down: pd high for 300 ns, 300 ns after the following sampling phase ended at
* 7.5625 us. start falls with pd and stays low for 1.01 us after pd falls, because the
* datasheet asks for at least 1 us, so the driver settles before the next sampling phase.
* start falls again once that conversion has begun, so no conversion starts before the end.
.param pd_at=7.8625u
.param pd_width=300n
.param wake={pd_at + pd_width + 1.01u}

* Pins: 16 MHz clock with 1 ns edges through 50 Ohm, reset released at 100 ns
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd} {reset_at} {dvdd} {reset_at + 1n} 0
+ {reset_at + reset_width} 0 {reset_at + reset_width + 1n} {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 100n 0 101n {dvdd} {pd_at} {dvdd} {pd_at + 1n} 0
+ {wake} 0 {wake + 1n} {dvdd} {wake + 300n} {dvdd} {wake + 301n} 0)
rstart start_pin start 50
vpower pd_pin 0 pwl(0 0 {pd_at} 0 {pd_at + 1n} {dvdd} {pd_at + pd_width} {dvdd} {pd_at + pd_width + 1n} 0)
rpower pd_pin pd 50
vlow low 0 0

* Controller and analog path
xlogic dvdd 0 clk rst_n start pd low low low low low low low low low low low cmp sample strobe
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd_out
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_logic
xana avdd dvdd 0 vref tap sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd_out cmp adc_analog

* Start the comparator's output latch and the top plate as the convert deck does
.ic v(xana.xcmp.q)=0 v(xana.top)=0

* Solve as the convert deck does, with the trapezoidal rule, KLU, reltol 2e-3 and steps of
* at most 2 ns
.options method=trap reltol=2e-3 klu
.save v(source) v(sample) v(done) v(rst_n) v(pd) v(start)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.param conversions=10
.tran 0.5n {first_sample + conversions * 1u - 0.25u} 0 2n

.control
set num_threads=1
run
rusage time
let tap = v(source) * 0.5
set wr_singlescale
set wr_vecnames
wrdata range.txt tap sample done rst_n pd start code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
