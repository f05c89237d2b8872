Comparator threshold, memory and noise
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

* Strobe at 16 MHz through 50 Ohm, a kit buffer and the shifter
vclk clk_src 0 pulse(0 {dvdd} 2n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
xbuf strobe_pin clk dvdd 0 sg13g2_buf_1
xshift strobe_pin strobe strobe_b dvdd avdd 0 lvlshift

* Drive inp from 6 pF through 100 Ohm of rppd. The first strobe sees the overdrive, and the
* trial follows 4 ns after the clock edge that ends it, as a DAC step does. The steps ride on
* a separate base source, because control-language values carry only six digits.
vbase base 0 1.25
vinp inp_src base ac 1 pwl(0 0 37n 0 38n 0)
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
* Tighten chgtol as the comparator bench does, because the default stopped the search with
* 'timestep too small' at ib_cmp in one mismatch sample at ff_cold
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read vcm and the lone resistor's voltage at the operating point
op
let vcm_level = v(vcm)
let check_volts = v(rcheck)
let half_dvdd = v(dvdd) / 2
set numdgt = 12
print vcm_level check_volts
set half = "$&half_dvdd"
set base = "$&vcm_level"
alter vbase dc = $base
echo "base_volts = $base"

* Bisect the threshold after a decision of 1 over +-40 mV, then the one after a decision of 0
* over +-2.5 mV around it, both to 20 uV. The decision is read 1 ns before the clock edge that
* registers it in the converter.
save v(decision_d)
set low = -0.04
set high = 0.04
foreach side 0.6 -0.6
  repeat 12
    let width = $high - $low
    if width > 20e-6
      let middle = ($low + $high) / 2
      set trial = "$&middle"
      alter @vinp[pwl] = [ 0 $side 37n $side 38n $trial ]
      tran 1n 95n 0 2n
      let final = v(decision_d)[length(v(decision_d)) - 1]
      echo "trial $side $trial $&final"
      if final > $half
        set high = $trial
      else
        set low = $trial
      end
      destroy
    end
  end
  let lower = ($low + $high) / 2 - 2.5e-3
  let upper = ($low + $high) / 2 + 2.5e-3
  set low = "$&lower"
  set high = "$&upper"
end

* Take the preamplifier's noise with the input at vcm and the latch in reset. ngspice has no
* periodic noise analysis, so this stands in for the clocked comparator's noise.
alter @vinp[pwl] = [ 0 0 37n 0 38n 0 ]
save all
noise v(xcmp.dp, xcmp.dm) vinp dec 20 1k 10g
setplot noise1
wrdata model_comparator_noise.txt onoise_spectrum inoise_spectrum

* Take the lone resistor's noise
noise v(rcheck) icheck lin 2 100k 200k
setplot noise3
wrdata model_rppd_noise.txt onoise_spectrum
.endc
.end
