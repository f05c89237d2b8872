DAC bit capacitances and top-plate load of the sample
* Keep these blocks first and in this order in every model deck. The kit draws each
* instance's mismatch in netlist order, so one seed gives one sample only in one order.
xcmp top vcm 0 decision ib_cmp avdd 0 comparator
xbias avdd 0 0 ib_drv ib_cmp bias
xref vref vcm 0 refdiv
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac
xsw out top 0 avdd avdd 0 bootsw

* Supply the rails and the reference pin
vavdd avdd 0 {vdd}
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n

* Stand a diode in for the driver's bias input, and hold the open switch's far side at vcm
xdrvload ib_drv ib_drv avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1
vout out 0 1.25

* Drive the top plate at vcm with 1 V AC. Every bottom plate sits on its own 0 V source,
* so each source carries its own bit's current, and the rest flows into the top plate's load.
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

.control
set num_threads=1
set numdgt = 12
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
wrdata model_caps.txt i(vtop) i(vb9) i(vb8) i(vb7) i(vb6) i(vb5) i(vb4) i(vb3) i(vb2) i(vb1) i(vb0) i(vbd)

* Repeat at nine levels of the plate over the range that a conversion visits. The comparator's
* input and the switch's junctions make the plate's load move by about 18 fF over the range,
* which put a model with the load at vcm alone up to 1 mV off the converter's plate.
foreach index 0 1 2 3 4 5 6 7 8
  let level = 0.1 + 0.2875 * $index
  alter vtop dc = $&level
  ac lin 1 1meg 1meg
  wrdata model_caps_{$index}.txt i(vtop) i(vb9) i(vb8) i(vb7) i(vb6) i(vb5) i(vb4) i(vb3) i(vb2) i(vb1) i(vb0) i(vbd)
end
.endc
.end
