Supply current over two conversions at the ends of the range

.include ../spice/adc_analog.spice
.include ../build/logic/sar_ctrl.spice

* Supplies and reference, each through its own meter source
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Tap at 5% for the first conversion and 95% for the second
* End of the first sampling phase: reset released at 100 ns and synchronised on two
* rising edges, start taken at 250 ns, then six sampling cycles
.param first_sample=0.625u
vsource source 0 pwl(0 0.25 {first_sample + 0.64u} 0.25 {first_sample + 0.66u} 4.75)
xtap_top source tap 0 rppd w=0.5e-6 l=39e-6 b=0 m=1
xtap_bottom tap 0 0 rppd w=0.5e-6 l=39e-6 b=0 m=1

* Pins
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 100n 0 101n {dvdd})
rstart start_pin start 50
vlow low 0 0

* Controller as the kit's transistor cells, and the analog path
xlogic dvdd 0 clk rst_n start low low low low low low low low low low low low cmp sample strobe
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_ctrl_cells
xana avdd dvdd 0 vref tap sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd cmp adc_analog

* Average each supply over the two conversions, from the first sampling edge on
.param window_start={first_sample - 0.375u}
.param window_end={first_sample + 1.625u}
* Solve with KLU, which halves the run time of the whole converter
.options method=gear reltol=1e-4 klu
.save i(vavdd) i(vdvdd) i(vref_pin)
.tran 0.5n {first_sample + 1.75u}
.meas tran i_avdd avg i(vavdd) from={window_start} to={window_end}
.meas tran i_dvdd avg i(vdvdd) from={window_start} to={window_end}
.meas tran i_vref avg i(vref_pin) from={window_start} to={window_end}

.control
set num_threads=1
run
let avdd_ma = -i_avdd * 1e3
let dvdd_ma = -i_dvdd * 1e3
let vref_ma = -i_vref * 1e3
let total_ma = avdd_ma + dvdd_ma + vref_ma
echo "avdd_ma = $&avdd_ma"
echo "dvdd_ma = $&dvdd_ma"
echo "vref_ma = $&vref_ma"
echo "current_ma = $&total_ma"
.endc
.end
