# Dynamic counter's operating point at ss_cold

We tried a lighter hold counter to cut the cost of every loop run: five true single-phase-clock toggle stages of 11 MOS, cleared by pd or done, and a done stage of two static set-only latches that only pd clears. It had 72 MOS against the 122 of the six static counterflop stages, and a nominal wake-up run at tt took 381 CPU-seconds against 430 (commit 9887877). Its own benches passed: `clkgen` counted 32 clocks at tt, ss_cold, ff_hot and the six crossings, `hold` ended after 32 clocks at every corner with its common modes met, and `pdcells`, `powerdown` and `supply` read 656 nA, 0.74 uA and 364.3 uA.

In the run of `.ci/run` on commit e56fd61, `wakeup` and `convert` at ss_cold gave no figure. Their first operating point, with pd high, failed: dynamic and true gmin stepping, source stepping (with a singular matrix) and the transient fallback all failed. The same deck with clkgen and counterflop of commit 695c7e6 put back converges through dynamic gmin stepping, and `.option itl1=5000` or a larger gmin did not help the dynamic stages.

The cause is the stages' internal nodes in power-down. The clock of every stage is high there (cclk is high while done is low, and each later stage is clocked by the previous x, which clear holds high), so the nodes between the two series PMOS of the input and precharge stages (ap and bp) are joined to nothing but off devices. At ss_cold their leakage is too small to fix them, and the operating point has ten nodes that only gmin holds.

For a while the counter went back to its static stages. The cure is local: each stage has a minimum NMOS from ap and from bp to vss, gated by clear, so every node is driven while pd is high. The wake-up deck of that run with the two devices added converges at ss_cold through dynamic gmin stepping, and the dynamic stages are back in clkgen with them (doc/notes on the counter's cost).
