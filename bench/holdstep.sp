Hold step of the sampling switch at nine levels
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/tgate.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/dacdrv.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/refdiv.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/comparator.spice
.include tap.spice

* Supply the rails and the reference pin
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n
xref vref vcm 0 refdiv

* Bias the driver and the comparator
vpd pd 0 0
xbias avdd 0 pd ib ib_cmp bias

* Step the tap through nine levels from 0.125 to 2.375 V, one a microsecond, each moved
* 100 ns after the switch opens
vmon mon 0 pwl(0 0.25 0.8u 0.25 0.82u 0.8125 1.8u 0.8125 1.82u 1.375 2.8u 1.375 2.82u 1.9375
+ 3.8u 1.9375 3.82u 2.5 4.8u 2.5 4.82u 3.0625 5.8u 3.0625 5.82u 3.625 6.8u 3.625 6.82u 4.1875
+ 7.8u 4.1875 7.82u 4.75)
xtap mon vin 0 tap_divider
xdrv avdd 0 vin vcm out ib pd driver
xroute out 0 cparasitic C=20f

* Open the switch 700 ns into each microsecond, from a kit buffer on dvdd through the shifter
vsample sample_pin 0 pulse({dvdd} 0 700n 1n 1n 299n 1u)
xbuf sample sample_pin dvdd 0 sg13g2_buf_1
xshift sample on on_b dvdd avdd 0 lvlshift
xsw out top on on_b avdd 0 tgate

* Hold the DAC at the sampling code (bot9 low) and load the top plate with the comparator
xd9 avdd bot9 vref 0 dacdrv
xd8 0 bot8 vref 0 dacdrv
xd7 0 bot7 vref 0 dacdrv
xd6 0 bot6 vref 0 dacdrv
xd5 0 bot5 vref 0 dacdrv
xd4 0 bot4 vref 0 dacdrv
xd3 0 bot3 vref 0 dacdrv
xd2 0 bot2 vref 0 dacdrv
xd1 0 bot1 vref 0 dacdrv
xd0 0 bot0 vref 0 dacdrv
xdd 0 dummy vref 0 dacdrv
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac
xcmp top vcm 0 decision ib_cmp avdd 0 comparator
.ic v(xcmp.q)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(sample) v(out) v(top)
tran 0.5n 9u 0 1n
rusage time
wrdata holdstep.txt v(sample) v(out) v(top)
.endc
.end
