Hold step of the sampling switch at nine levels
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../build/netlist/driver.spice
.include ../build/netlist/bootsw.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/dacdrv.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/refdiv.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/comparator.spice
.include tap.spice

* Supply the rails and the reference pin. avdd ramps in 100 ns, so the operating point is
* the unpowered circuit: with avdd already up it failed to converge at ss_cold.
vavdd avdd 0 pwl(0 0 0.1u {vdd})
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n
xref vref vcm 0 refdiv

* Bias the driver and the comparator
vpd pd 0 0
xbias avdd 0 pd ib ib_cmp bias

* Step the tap through nine levels from 0.125 to 2.375 V, one every 1.25 us. Each level is
* held through its sampling phase and the next 705 ns of hold (the droop), then moves 720 ns
* after the switch opens (the coupling through the open switch).
vmon mon 0 pwl(0 0.25 2.095u 0.25 2.115u 0.8125 3.345u 0.8125 3.365u 1.375 4.595u 1.375 4.615u
+ 1.9375 5.845u 1.9375 5.865u 2.5 7.095u 2.5 7.115u 3.0625 8.345u 3.0625 8.365u 3.625 9.595u
+ 3.625 9.615u 4.1875 10.845u 4.1875 10.865u 4.75 12.095u 4.75 12.115u 4.1875)
xtap mon vin 0 tap_divider
xdrv avdd 0 vin vcm out ib pd driver
xroute out 0 cparasitic C=20f

* Close the switch for 375 ns every 1.25 us from 1 us on, from a kit buffer on dvdd through
* the shifter, as the controller does. It stays open before, while the bias starts and the
* boost capacitor charges.
vsample sample_pin 0 pulse(0 {dvdd} 1u 1n 1n 374n 1.25u)
xbuf sample sample_pin dvdd 0 sg13g2_buf_1
xshift sample on on_b dvdd avdd 0 lvlshift
xsw out top on on_b avdd 0 bootsw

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

* Lower gmin from 1e-12 to 1e-15 S. ngspice puts gmin from every node to ground, and the array
* holds 1025 of them at the held level (each capacitor's inner node), a 1 nS leak that drooped
* the held plate by 0.12 LSB at tt in proportion to its level. The switch itself leaks 0.6 pA at
* ss_hot (2e-5 LSB over the ten bit cycles).
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
set wr_singlescale
save v(sample) v(out) v(top)
tran 0.5n 12.24u 0 1n
rusage time
wrdata holdstep.txt v(sample) v(out) v(top)
.endc
.end
