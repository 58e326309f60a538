static currents into the integrators' virtual grounds, bit held at one
.include $ROOT/levels/integrators.sp
.param idg1p=IDG1P idg1n=IDG1N idg2p=IDG2P idg2n=IDG2N
.include $ROOT/model/decks/chain.cir

.control
set num_threads=1
op
let into1p = i(vpl1n) + i(vpi1p)
let into1n = i(vpl1p) + i(vpi1n)
let into2p = i(vpl2p) + i(vpi2p)
let into2n = i(vpl2n) + i(vpi2n)
echo "into1p = $&into1p"
echo "into1n = $&into1n"
echo "into2p = $&into2p"
echo "into2n = $&into2n"
.endc
.end
