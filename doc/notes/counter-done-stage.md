# Hold counter missing its 32nd edge

In the whole run on commit db440d2 the bench `hold` at tt never saw hold fall inside its window (5.1 to 5.42 us). A rerun of the same bench at tt on commit 5e9c35a with every node saved, run to 5.6 us, shows why. pd falls at 5156 ns, and the five ripple stages c0 to c4 count as they should. At 5407 ns, the 32nd falling clk edge, all five fall back to 0, but the sixth stage (done) does not toggle. done stays at 0, hold stays high, and the counter wraps and counts again. The converter would never leave the hold.

The done stage is the same `counterflop` as the others, but its outputs carry the loads of clkgen: done drives the counter clock gate XGK and the buffer XBHB, and holdi drives XBH and the comparator clock gate XGCC. Its q and qb therefore move more slowly than those of the ripple stages, and the stage misses its toggle. The `clkgen` bench counted 32 at every corner, and wake-up at tt, where pd also falls on a falling clk edge, left the hold normally, so the margin is small rather than absent.

This is not fixed yet. The likely fix is to drive the external loads of done and holdi through local inverters, so that the sixth stage sees the same load as the others, and to rerun `clkgen` and `hold` at every corner and the crossed corners. The rows of the bench `hold` stand in signoff/pending until then.
