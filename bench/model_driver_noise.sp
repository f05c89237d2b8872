Driver output noise into the sampling load
.include $ROOT/bench/tap.spice

* Keep these blocks first and in this order in every model deck. The kit draws each
* instance's mismatch in netlist order, so one seed gives one sample only in one order.
xcmp top vcm 0 decision ib_cmp avdd 0 comparator
xbias avdd 0 pd ib_drv ib_cmp bias
xref vref vcm 0 refdiv
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac
xsw top top 0 avdd avdd 0 bootsw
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
xfeed out top 0 rppd w=2e-6 l=2.3e-6 b=0 m=1

* Supply the rails and the reference pin
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n
vpd pd 0 0

* Route load between the driver and the switch
xroute out 0 cparasitic C=20f

* Hold the tap at mid-range. The closed bootstrapped switch has no DC operating point, because
* its gate rides on a floating capacitor, so the top plate is joined to the feed resistor and
* the switch sits open across them, in its place in the mismatch order. Leaving out the
* switch's 120 to 320 Ohm errs high on the noise.
vmon mon 0 dc 2.5 ac 1

* Read the noise on the top plate, where it is sampled. The switch's own kT/C is left out
* here, and the model adds it once.
* Keep KLU out of this deck, because it breaks .noise
.control
set num_threads=1
set numdgt = 12
set wr_singlescale
set wr_vecnames
noise v(top) vmon dec 20 1k 10g
setplot noise1
wrdata model_driver_noise.txt onoise_spectrum
.endc
.end
