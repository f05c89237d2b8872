Bias start-up after a supply ramp and after power-down

.include ../spice/adc_analog.spice
.include tap.spice

* Supplies and reference
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 {dvdd}
vref_pin vref_board 0 2.5
rref vref_board vref 1
cref vref 0 100n

* Tap at mid-range through the 10 kOhm divider
vsource source 0 2.5
xtap source tap 0 tap_divider

* Controller levels through kit buffers: sampling code, switch open as in power-down and
* idle, comparator idle
vhigh high 0 {dvdd}
vpd pd_pin 0 pwl(0 0 10u 0 10.001u {dvdd} 12u {dvdd} 12.001u 0)
rpd pd_pin pd_in 50
xbuf_sample sample 0 dvdd 0 sg13g2_buf_1
xbuf_strobe strobe 0 dvdd 0 sg13g2_buf_1
xbuf_msb dac9 high dvdd 0 sg13g2_buf_1
xbuf_low dac_low 0 dvdd 0 sg13g2_buf_1
xbuf_pd pd pd_in dvdd 0 sg13g2_buf_1

* Converter analog path
xana avdd dvdd 0 vref tap sample strobe dac9 dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low dac_low pd cmp adc_analog
xload_cmp cmp_logic cmp dvdd 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.save v(avdd) i(vavdd) v(pd) v(xana.out) v(xana.xbias.ng)
* The bias starts within 0.4 us and the driver wakes within 0.4 us at every corner, so 8 us
* after the ramp and 6 us after power-down leave the measurement's 2 us windows well clear
.tran 5n 18u

.control
set num_threads=1
run
let supply = v(avdd)
let iavdd = -i(vavdd)
let out = v(xana.out)
let pd = v(pd)
let bias = v(xana.xbias.ng)
set wr_singlescale
set wr_vecnames
wrdata startup.txt supply iavdd pd out bias
.endc
.end
