DAC bit capacitances and top-plate load
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cdac.spice
.include ../build/netlist/bootsw.spice
.include ../build/netlist/comparator.spice
.include ../build/netlist/bias.spice

* Supplies
vavdd avdd 0 {vdd}
vvss vss 0 0

* Bias the comparator, with a diode standing for the driver on ib_drv
xbias avdd vss vss ib_drv ib_cmp bias
xdrvload ib_drv ib_drv avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* Drive the top plate at vcm with 1 V AC. Every bottom plate sits on its own 0 V source,
* so each source carries exactly its bit's current, and the rest flows into the top plate's load.
vtop top 0 dc 1.25 ac 1
vb9 bot9 0 0
vb8 bot8 0 0
vb7 bot7 0 0
vb6 bot6 0 0
vb5 bot5 0 0
vb4 bot4 0 0
vb3 bot3 0 0
vb2 bot2 0 0
vb1 bot1 0 0
vb0 bot0 0 0
vbd dummy 0 0
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac

* Load the top plate as in a conversion: switch open, comparator in reset
vout out 0 1.25
xsw out top vss avdd avdd vss bootsw
vcm vcm 0 1.25
xcmp top vcm vss decision ib_cmp avdd vss comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
wrdata dac.txt i(vtop) i(vb9) i(vb8) i(vb7) i(vb6) i(vb5) i(vb4) i(vb3) i(vb2) i(vb1) i(vb0) i(vbd)
.endc
.end
