Driver settling into the DAC load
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
* Step the tap from 0.25 V to 2.25 V at 250 ns and back at 750 ns
vmon mon 0 pwl(0 0.5 250n 0.5 252n 4.5 750n 4.5 752n 0.5)
xtap mon vin vss tap_divider

xdrv avdd vss vin vcm out ib pd driver

* Route from the driver to the switch
xroute out vss cparasitic C=20f

* Feed resistor to the switch, as in the converter
xfeed out feed vss rppd w=2e-6 l=2.3e-6 b=0 m=1

* Close the switch at 10 ns and hold it closed, with the DAC at the sampling code (bot9 low).
* The bootstrapped switch starts open, so that its boost capacitor is charged, and reaches its
* full gate drive well before the first step.
vsample sample_pin 0 pwl(0 0 10n 0 11n {dvdd})
rsample sample_pin sample 50
xshift sample on on_b dvdd avdd vss lvlshift
xsw feed top on on_b avdd vss bootsw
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

* The open switch leaves the top plate without a DC path at the operating point; start it at
* the 2.25 V that the driver holds for the first tap
.ic v(top)=2.25
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
save v(mon) v(out) v(top)
tran 0.1n 1250n 0 0.2n
wrdata settle.txt v(mon) v(out) v(top)
.endc
.end
