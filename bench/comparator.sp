Comparator resolve and overdrive recovery through the strobe shifter
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/dnshift.spice
.include ../build/netlist/refdiv.spice
.include ../build/netlist/bias.spice
* Tighten chgtol, because with the default the run stops with 'timestep too small'
* at the 0.6 V step at ss, 125 C.
.options method=gear reltol=1e-4 chgtol=1e-16

* supplies, the comparator on its own source
vavdd avdd 0 {vdd}
vacmp avdd_cmp 0 {vdd}
vdvdd dvdd 0 {dvdd}

* reference through 1 Ohm with 100 nF at the pin
vref vref_src 0 2.5
rref vref_src vref 1
cref vref 0 100n
xref vref vcm 0 refdiv

* bias, with a diode as the driver's input
xbias avdd 0 0 ib_drv ib bias
xdrv ib_drv ib_drv avdd avdd sg13_hv_pmos w=2u l=2u

* 16 MHz strobe through 50 Ohm, a kit buffer and the shifter
vclk clk_src 0 pulse(0 {dvdd} 20n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
xbuf strobe_d clk dvdd 0 sg13g2_buf_1
xls strobe_d strobe strobe_b dvdd avdd 0 lvlshift

* DAC top plate
* A PWL source charges 6 pF of cap_cmim through 100 Ohm of rppd, which settles a 0.6 V step
* to well under 1 uV in 12 ns. Its levels follow vcm as found by the operating point (vcm_op).
* Strobes 1 to 6 see +1.2 mV, -1.2 mV, +0.6 V, -1.2 mV, -0.6 V and +1.2 mV. The steps out of
* the overdrive start 12 ns before strobes 4 and 6 (dvdd edges near 208.2 and 333.2 ns).
.param vcm_op=1.25 small=1.2m large=0.6
.param vp={vcm_op+small} vn={vcm_op-small} vlp={vcm_op+large} vln={vcm_op-large}
vinp inp_src 0 pwl(0 {vp} 55n {vp} 56n {vn} 117n {vn} 118n {vlp} 196.2n {vlp} 197.2n {vn}
+ 242n {vn} 243n {vln} 321.2n {vln} 322.2n {vp})
xrin inp_src inp 0 rppd w=8u l=3u b=0 m=1
xcin inp 0 cap_cmim w=63.25u l=63.25u m=1

* comparator and its loads
xcmp inp vcm strobe out ib avdd_cmp 0 comparator
xdn out outd dvdd 0 dnshift
xreg outd_b outd dvdd 0 sg13g2_inv_1

* clear the decision latch
.ic v(xcmp.q)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* set the input levels from the operating point of vcm
op
let vcm_now = v(vcm)
alterparam vcm_op = $&vcm_now
reset
save v(strobe_d) v(outd) v(inp) v(vcm) v(dvdd) i(vacmp)
tran 20p 395n

* report the supply current and write the waveforms for the post script
meas tran i_comp avg i(vacmp) from=20.5n to=270.5n
let i_comp_ua = -1e6*i_comp
print i_comp_ua
wrdata comparator.dat v(strobe_d) v(outd) v(inp) v(vcm) v(dvdd)
.endc
.end
