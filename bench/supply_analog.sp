Supply current of the analog path over two conversions

.include $ROOT/spice/adc_analog.spice
.include $ROOT/bench/tap.spice
.include $ROOT/spice/sar_logic_cosim.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies and reference, each through its own meter source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Feed the bridge buffers from their own source, because the controller's own current,
* output cells included, is taken from its transistor cells in the logic deck
vbridge dvdd_bridge 0 {dvdd}

* Tap at 5% for the first conversion and 95% for the second
* End of the first sampling phase: reset released at 100 ns and synchronised on two
* rising edges, start taken at 250 ns, then six sampling cycles
.param first_sample=0.625u
vsource source 0 pwl(0 0.25 {first_sample + 0.64u} 0.25 {first_sample + 0.66u} 4.75)
xtap source tap 0 tap_divider

* Pins
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 100n 0 101n {dvdd})
rstart start_pin start 50
vlow low 0 0

* Controller in Icarus and the analog path
xlogic dvdd_bridge 0 clk rst_n start low low low low low low low low low low low low cmp sample strobe
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_logic
xana avdd dvdd 0 vref tap sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd cmp adc_analog

* Start the comparator's output latch and the top plate as the convert deck does
.ic v(xana.xcmp.q)=0 v(xana.top)=0

* Solve with gear, KLU, reltol 1e-3 and steps of at most 2 ns. This deck measures currents,
* and the convert deck's trapezoidal rule, which can ring in capacitor currents, was not tried
* here.
.options method=gear reltol=1e-3 klu
.save i(vavdd) i(vdvdd) i(vref_pin) v(cmp) v(done)
.tran 0.5n {first_sample + 1.75u} 0 2n

* Average each supply over the two conversions, from the first sampling edge (250 ns) on,
* and keep the comparator decision that the logic deck replays
.control
set num_threads=1
run
meas tran i_avdd avg i(vavdd) from=250n to=2250n
meas tran i_dvdd avg i(vdvdd) from=250n to=2250n
meas tran i_vref avg i(vref_pin) from=250n to=2250n
meas tran first_done when v(done)=0.6 rise=1
meas tran second_done when v(done)=0.6 rise=2
let avdd_ma = -i_avdd * 1e3
let dvdd_ma = -i_dvdd * 1e3
let vref_ma = -i_vref * 1e3
echo "avdd_ma = $&avdd_ma"
echo "dvdd_ma = $&dvdd_ma"
echo "vref_ma = $&vref_ma"
echo "done_ns = $&first_done $&second_done"
set wr_singlescale
set wr_vecnames
wrdata cmp.txt v(cmp)
.endc
.end
