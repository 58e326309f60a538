# Comparator SR latch resting at mid-rail in power-down

The first `pdcells` run at ff_hot read 74.9 uA for the comparator alone, with pd high and the references off. The SR latch output sat at 0.635 V.

In power-down the StrongARM is in precharge, so both latch inputs are inactive and the NOR latch only holds. Nothing set it to a state, and the symmetric latch came up at its balance point, where both NOR gates conduct. The retiming flop was cleared by rstb, but the latch behind it was not.

The latch is now cleared by rstb as well: each NOR has a third input, one driven by the inverse of rstb and the other tied low so that both nodes carry the same load. The next `pdcells` run at ff_hot read 41 nA for the comparator.
