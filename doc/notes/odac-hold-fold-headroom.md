# Pulling the source gate in hold

The first fold put the sinks onto pg in hold to balance the source folded there. At ss_cold pg sits near 0.32 V, where the sinks' cascodes ran in triode, the sinks fell short of 5 uA and pg settled 11 mV high, so IFS was 5% low after the hold. A copy of the 10 uA leg now pulls pg in hold, so the fold sees the same drain voltage as the diode's own leg, and the sinks go to a PMOS dump near mid-supply.

The copy leg leaked into the filter twice on the way. With a switch from pg to its drain, the off switch saw 0.6 V and at ff_hot leaked enough to raise IFS to 10.9 uA. With its main device's gate parked at 0 V and its drain on pg, the long NMOS (threshold near 0.1 V at ff_hot) leaked enough to raise IFS to 16.5 uA. Outside hold the copy now hangs on l1p, so the switch to pg has no voltage across it.
