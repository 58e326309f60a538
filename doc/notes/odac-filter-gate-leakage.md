# Source gate leakage through the filter resistor

With a 10 MOhm filter and a 2u/5u m=4 source, pg settled 2.2 mV above the diode gate at tt and 4 mV at ff_hot, and the source gave 1.1% and 1.7% less current than the diode. The cause is gate tunnelling of the source device, about 220 pA at tt and 400 pA at ff_hot for its 40 um2 of gate, which flows to the diode through the filter resistor. Removing the park device and the fold switches from pg changed nothing; moving the source gate to l1p removed the offset.

We halved the source's gate area (1.4u/3.5u m=4, same W/L) and park pg through the hold bypass instead of a device of its own. The resistor then went to 20 MOhm for the noise, so the offset stays near 1% at tt and 2% at ff_hot. The hold sets pg without it, so it appears only as a slow drift of IFS after the hold, with the filter's time constant of about 50 us.
