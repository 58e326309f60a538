# Loop runs stopping with a timestep too small in the bench clock driver

Two loop runs stopped before their window: `convert` at tt (6.645 us) and `wakeup` at ff_hot (6.309 us), both with "Timestep too small" on the internal node of the bench's first clock buffer. The other runs of the same decks finished. The pulse source had 60 ps edges and drove the kit buffer directly, and with method=gear and the default tolerances the solver could not pass one of those edges.

The bench clock now comes from a source with 100 ps edges through 1 kOhm into two kit inverters. That did not cure it: in the next whole run, mismatch sample 5 of `wakeup` at tt stopped at 6.184 us on the source node itself, with a timestep of 2.5e-22 s, which points at the pulse source's own breakpoints after several hundred periods. A clock made from a sine (no breakpoints) squared up by the same inverters is the next step. It was written but not run through a whole loop bench yet, so it is not in the benches, and the failing sample stands in signoff/pending.

The same runs also showed that a loop run takes more than the 30 minutes that signoff allows a run by default when every core is busy, so the loop benches now allow 60 minutes.
