Supply current of the controller as the kit's transistor cells

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/sar_ctrl.spice
.include cmp_source.spice

* Logic supply through its meter source, the loads on their own
vdvdd dvdd 0 {dvdd}
vload_dvdd dvdd_load 0 {dvdd}
vload_avdd avdd_load 0 {vdd}

* Pins as in the analog deck, and the comparator decision that it recorded
vclock clock_pin 0 pulse(0 {dvdd} 0 1n 1n 30.25n 62.5n)
rclock clock_pin clk 50

* Load the clock pin with 1 pF, as its pad would. With 50 Ohm into the cells' few femtofarads
* alone, the run stopped with 'timestep too small' at clock edges.
xpad clk 0 cap_cmim w=26e-6 l=26e-6 m=1
vreset reset_pin 0 pwl(0 0 100n 0 101n {dvdd})
rreset reset_pin rst_n 50
vstart start_pin 0 pwl(0 0 100n 0 101n {dvdd})
rstart start_pin start 50
rcmp cmp_replay cmp 50
vlow low 0 0

* Controller
xlogic dvdd 0 clk rst_n start low low low low low low low low low low low low cmp sample strobe
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done cmp_raw sar_ctrl_cells

* Load each output into the analog path with its level shifter
xls_sample sample sample_a sample_b dvdd_load avdd_load 0 lvlshift
xls_strobe strobe strobe_a strobe_b dvdd_load avdd_load 0 lvlshift
xls_pd pd pd_a pd_b dvdd_load avdd_load 0 lvlshift
xls_dac9 dac9 trial9 trial9_b dvdd_load avdd_load 0 lvlshift
xls_dac8 dac8 trial8 trial8_b dvdd_load avdd_load 0 lvlshift
xls_dac7 dac7 trial7 trial7_b dvdd_load avdd_load 0 lvlshift
xls_dac6 dac6 trial6 trial6_b dvdd_load avdd_load 0 lvlshift
xls_dac5 dac5 trial5 trial5_b dvdd_load avdd_load 0 lvlshift
xls_dac4 dac4 trial4 trial4_b dvdd_load avdd_load 0 lvlshift
xls_dac3 dac3 trial3 trial3_b dvdd_load avdd_load 0 lvlshift
xls_dac2 dac2 trial2 trial2_b dvdd_load avdd_load 0 lvlshift
xls_dac1 dac1 trial1 trial1_b dvdd_load avdd_load 0 lvlshift
xls_dac0 dac0 trial0 trial0_b dvdd_load avdd_load 0 lvlshift

* Integrate with gear and KLU at reltol 1e-4, with steps of at most 5 ns and 0.01 fF from every
* node to ground (cshunt), which adds about 0.1% to the current. Trap without KLU, gear with
* 1 ns steps and no cshunt, and this setting at reltol 1e-3 each stopped with 'timestep too
* small' at a clock edge on some comparator records. Stop just after the second done.
.options method=gear reltol=1e-4 klu cshunt=1e-17
.save i(vdvdd) v(done)
.tran 1n 2.3u 0 5n

.control
set num_threads=1
run
meas tran i_dvdd avg i(vdvdd) from=250n to=2250n
meas tran first_done when v(done)=0.6 rise=1
meas tran second_done when v(done)=0.6 rise=2
let logic_ma = -i_dvdd * 1e3
echo "logic_ma = $&logic_ma"
echo "done_ns = $&first_done $&second_done"
.endc
.end
