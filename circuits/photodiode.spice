* ----------------------------------------------------------------------
* photodiode.spice  Photodiode bench model
* ----------------------------------------------------------------------
* Not part of the IP. The dark current is the measured figure of a
* 5 um n+/p-well diode (Current-Mode Ambient Light Sensor for Ultra Low
* Power Applications, section 2).
.subckt photodiode cathode anode iph=0

Iph    cathode  anode  {iph}
Idark  cathode  anode  3.6f
Cj     cathode  anode  0.5p

.ends photodiode
