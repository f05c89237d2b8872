Comparator noise
* Keep these blocks first and in this order in every model deck. The kit draws each
* instance's mismatch in netlist order, so one seed gives one sample only in one order.
xcmp inp vcm strobe decision ib_cmp avdd 0 comparator
xbias avdd 0 0 ib_drv ib_cmp bias
xref vref vcm 0 refdiv

* Supply the rails and the reference pin
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_src 0 2.5
rvref vref_src vref 1
cvref vref 0 100n

* Stand a diode in for the driver's bias input
xdrvload ib_drv ib_drv avdd avdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* Hold the strobe low, so the latch stays in reset
vstrobe strobe 0 0

* Drive inp from 6 pF through 100 Ohm of rppd at the base, which sits at vcm
vbase base 0 1.25
vinp inp_src base dc 0 ac 1
xrin inp_src inp 0 rppd w=8u l=3u b=0 m=1
xcin inp 0 cap_cmim w=63.25u l=63.25u m=1

* Load the decision with the down shifter
xdn decision decision_d dvdd 0 dnshift

* Feed a lone rppd resistor, the size of the preamplifier's loads, from a current source
* to check that the kit's resistors make noise
icheck 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 rppd w=0.5e-6 l=110e-6 b=0 m=1

* Keep KLU out of this deck, because it breaks .noise
.ic v(xcmp.q)=0
.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read vcm and the lone resistor's voltage at the operating point
op
let vcm_level = v(vcm)
let check_volts = v(rcheck)
set numdgt = 12
print vcm_level check_volts

* Take the preamplifier's noise with the input at vcm and the latch in reset. ngspice has no
* periodic noise analysis, so this stands in for the clocked comparator's noise.
set base = "$&vcm_level"
alter vbase dc = $base
save all
noise v(xcmp.dp, xcmp.dm) vinp dec 20 1k 10g
setplot noise1
wrdata model_comparator_noise.txt onoise_spectrum inoise_spectrum

* Take the lone resistor's noise, whose spectrum is the third noise plot
noise v(rcheck) icheck lin 2 100k 200k
setplot noise3
wrdata model_rppd_noise.txt onoise_spectrum
.endc
.end
