* Telemetry ADC analog top

.subckt adc_analog avdd dvdd vss vref vin sample strobe dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 pd cmp

* Driver, reference and bias
xdrv avdd vss vin vcm out ib_drv pd_a driver
xref vref vcm vss refdiv
xbias avdd vss pd_a ib_drv ib_cmp bias
xls_pd pd pd_a pd_b dvdd avdd vss lvlshift

* Route from the driver to the switch, an estimate until the level above is drawn
xroute out vss cparasitic C=20f

* Feed the switch through about 330 Ohm of rppd. The bootstrapped switch alone leaves the
* sampled bandwidth of the driver's noise to its own 120 to 320 Ohm, and the driver's noise
* on the top plate then rises from about 530 to 600 uV rms at tt.
xfeed out feed vss rppd w=2e-6 l=2.3e-6 b=0 m=1

* Sampling switch
xls_sample sample on on_b dvdd avdd vss lvlshift
xsw feed top on on_b avdd vss bootsw

* Capacitor DAC and its drivers
xdac top bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 dummy cdac
xls_dac9 dac9 trial9 trial9_b dvdd avdd vss lvlshift
xls_dac8 dac8 trial8 trial8_b dvdd avdd vss lvlshift
xls_dac7 dac7 trial7 trial7_b dvdd avdd vss lvlshift
xls_dac6 dac6 trial6 trial6_b dvdd avdd vss lvlshift
xls_dac5 dac5 trial5 trial5_b dvdd avdd vss lvlshift
xls_dac4 dac4 trial4 trial4_b dvdd avdd vss lvlshift
xls_dac3 dac3 trial3 trial3_b dvdd avdd vss lvlshift
xls_dac2 dac2 trial2 trial2_b dvdd avdd vss lvlshift
xls_dac1 dac1 trial1 trial1_b dvdd avdd vss lvlshift
xls_dac0 dac0 trial0 trial0_b dvdd avdd vss lvlshift
xdrv9 trial9 bot9 vref vss dacdrv
xdrv8 trial8 bot8 vref vss dacdrv
xdrv7 trial7 bot7 vref vss dacdrv
xdrv6 trial6 bot6 vref vss dacdrv
xdrv5 trial5 bot5 vref vss dacdrv
xdrv4 trial4 bot4 vref vss dacdrv
xdrv3 trial3 bot3 vref vss dacdrv
xdrv2 trial2 bot2 vref vss dacdrv
xdrv1 trial1 bot1 vref vss dacdrv
xdrv0 trial0 bot0 vref vss dacdrv

* Hold the dummy at vref through its own driver, so it loads vref like a bit
xdrv_dummy vss dummy vref vss dacdrv

* Comparator and its shifters
xls_strobe strobe strobe_a strobe_b dvdd avdd vss lvlshift
xcmp top vcm strobe_a decision ib_cmp avdd vss comparator
xdn decision cmp dvdd vss dnshift

.ends adc_analog
