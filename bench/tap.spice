* Tap divider of the benches

* Drive the tap through 20k over 20k of rppd, so the Thevenin source is 10 kOhm at half the
* source voltage. Every piece is 1 um by 38 um, exactly like the driver's input and feedback
* resistors, so the divider tracks them over corners.
.subckt tap_divider source tap vss
xtop1 source upper vss rppd w=1e-6 l=38e-6 m=1 b=0
xtop2 upper tap vss rppd w=1e-6 l=38e-6 m=1 b=0
xbottom1 tap lower vss rppd w=1e-6 l=38e-6 m=1 b=0
xbottom2 lower vss vss rppd w=1e-6 l=38e-6 m=1 b=0
.ends tap_divider
