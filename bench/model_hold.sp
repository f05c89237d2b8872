Sampled top plate against the tap at nine levels
.include $ROOT/bench/tap.spice

* Keep these blocks first and in this order in every model deck. The kit draws each
* instance's mismatch in netlist order, so one seed gives one sample only in one order.
xcmp top vcm 0 decision ib_cmp avdd 0 comparator
xbias avdd 0 pd ib_drv ib_cmp bias
xref vref vcm 0 refdiv
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac
xsw feed top on on_b avdd 0 bootsw
xdrv avdd 0 vin vcm out ib_drv pd driver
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
xtap mon vin 0 tap_divider
xfeed out feed 0 rppd w=2e-6 l=2.3e-6 b=0 m=1

* Supply the rails and the reference pin
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n
vpd pd 0 0

* Route load between the driver and the switch
xroute out 0 cparasitic C=20f

* Step the tap by 0.28125 V every 500 ns, 2 ns before the switch closes again, so the
* held plate is read on a still tap
vmon mon 0 pwl(0 0.25 623n 0.25 624n 0.8125 1123n 0.8125 1124n 1.375 1623n 1.375 1624n 1.9375
+ 2123n 1.9375 2124n 2.5 2623n 2.5 2624n 3.0625 3123n 3.0625 3124n 3.625 3623n 3.625 3624n
+ 4.1875 4123n 4.1875 4124n 4.75)

* Close the switch for the converter's 375 ns of every level from 125 ns on and open it for
* 125 ns, from a kit buffer through the shifter. The bootstrapped switch must start open, so
* that its boost capacitor is charged, and recharges it in each open phase.
vsample sample_pin 0 pulse(0 {dvdd} 125n 1n 1n 374n 500n)
xbuf sample sample_pin dvdd 0 sg13g2_buf_1
xshift sample on on_b dvdd avdd 0 lvlshift

* The open switch leaves the top plate without a DC path; start it at 0 V, as after a long idle
.ic v(xcmp.q)=0 v(top)=0
* The trapezoidal rule held the nine levels within 25 uV (0.01 LSB) of gear at tt, at 0.7 of the
* cost; gear with reltol 1e-3 moved them by up to 0.1 mV
.options method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(on) v(top) v(vref) v(vcm)
* Cap the step at 10 ns. A free step rings through the levels and costs more, and a 1 ns cap
* costs half as much again for holds that agree within 2 uV.
tran 0.5n 4600n 0 10n
wrdata model_hold.txt v(on) v(top) v(vref) v(vcm)
.endc
.end
