Driver open-loop gain against output level
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/driver.spice
.include ../build/netlist/bootsw.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/dacdrv.spice
.include ../build/netlist/lvlshift.spice
.include ../build/netlist/refdiv.spice
.include ../build/netlist/bias.spice
.include tap.spice

* Supply the rails and the reference pin
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvss vss 0 0
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n
xref vref vcm vss refdiv

* Bias the driver, with a diode standing for the comparator on ib_cmp
vpd pd 0 0
xbias avdd vss pd ib ib_cmp bias
xcmpload ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=10u l=1u ng=1 m=1

* Drive the tap through the bench's 10 kOhm divider (tap = mon/2)
vmon mon 0 dc 2.5
xtap mon vin vss tap_divider

xdrv avdd vss vin vcm out ib pd driver

* Route from the driver to the switch
xroute out vss cparasitic C=20f

* Feed resistor to the switch, as in the converter
xfeed out top vss rppd w=2e-6 l=2.3e-6 b=0 m=1

* Load the driver with the DAC at the sampling code (bot9 low) and the sampling switch. The
* closed bootstrapped switch has no DC operating point, because its gate rides on a floating
* capacitor, so the top plate is joined to the feed resistor and the switch sits open across
* them with its parasitics. Leaving out its 120 to 320 Ohm errs low on phase margin.
xsw top top vss avdd avdd vss bootsw
xd9 avdd bot9 vref vss dacdrv
xd8 vss bot8 vref vss dacdrv
xd7 vss bot7 vref vss dacdrv
xd6 vss bot6 vref vss dacdrv
xd5 vss bot5 vref vss dacdrv
xd4 vss bot4 vref vss dacdrv
xd3 vss bot3 vref vss dacdrv
xd2 vss bot2 vref vss dacdrv
xd1 vss bot1 vref vss dacdrv
xd0 vss bot0 vref vss dacdrv
xdd vss dummy vref vss dacdrv
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac

* Tighten the tolerances, because the input pair moves by microvolts per step
.options reltol=1e-7 vntol=1e-10 abstol=1e-15
.control
set num_threads=1
set wr_singlescale
save v(out) v(xdrv.inn) v(vcm)
dc vmon 0.1 4.9 0.01
wrdata gain.txt v(out) v(xdrv.inn) v(vcm)
.endc
.end
