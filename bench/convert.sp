Conversion of eight DC taps

.include ../spice/adc_analog.spice
.include tap.spice
.include ../spice/sar_logic_cosim.spice

* Supplies and reference
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Tap: eight levels from 5% to 95% of vref, one a conversion, each moved just after done,
* in the next sampling phase, so no level moves while a bit is decided.
* Two more taps then sit in the middle of codes 256 and 768 at tt, where bit 8 decides a residue
* of about 1 mV straight after bit 9 decided over 0.6 V of the other sign.
* End of the first sampling phase: reset released at 100 ns and synchronised on two
* rising edges, start taken at 250 ns, then six sampling cycles
.param first_sample=0.625u
.param move={first_sample + 0.64u}
vsource source 0 pwl(0 0.25 {move} 0.25 {move + 20n} 0.892857
+ {move + 1u} 0.892857 {move + 1.02u} 1.535714 {move + 2u} 1.535714 {move + 2.02u} 2.178571
+ {move + 3u} 2.178571 {move + 3.02u} 2.821429 {move + 4u} 2.821429 {move + 4.02u} 3.464286
+ {move + 5u} 3.464286 {move + 5.02u} 4.107143 {move + 6u} 4.107143 {move + 6.02u} 4.75
+ {move + 7u} 4.75 {move + 7.02u} 1.2844 {move + 8u} 1.2844 {move + 8.02u} 3.725)
xtap source tap 0 tap_divider

* Pins: 16 MHz clock with 1 ns edges through 50 Ohm, reset released at 100 ns, start held high
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 100n 0 101n {dvdd})
rstart start_pin start 50
vlow low 0 0

* Controller and analog path
xlogic dvdd 0 clk rst_n start low low low low low low low low low low low low cmp sample strobe
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_logic
xana avdd dvdd 0 vref tap sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd cmp adc_analog

* Start the comparator's output latch reset and the top plate discharged. The sampling switch
* is open at the operating point, so the top plate and the inner nodes of its unit capacitors
* have no DC path, and one mismatch sample at ff_cold failed its operating point without them.
.ic v(xana.xcmp.q)=0 v(xana.top)=0

* Solve with the trapezoidal rule, KLU and reltol 2e-3, with steps of at most 2 ns. Over three
* conversions at tt the top plate 1 ns before each of the 30 strobes moved by at most 59 uV
* (0.024 LSB) against gear with reltol 1e-3, no code moved, and the run took 0.68 of the CPU
* time (gear with reltol 2e-3: 23 uV and 0.81). Gear with reltol 1e-3 had in turn moved it by
* at most 8 uV against reltol 1e-4 with 0.5 ns steps, at half their CPU time.
.options method=trap reltol=2e-3 klu
.save v(source) v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.param conversions=10
.tran 0.5n {first_sample + conversions * 1u - 0.25u} 0 2n

.control
set num_threads=1
run
rusage time
let tap = v(source) * 0.5
set wr_singlescale
set wr_vecnames
wrdata convert.txt tap sample done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
