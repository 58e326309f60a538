# Loop model

The model in model/fadc_model.sv is the whole loop in differential quantities, written as the circuit's node equations and integrated with fourth-order Runge-Kutta steps, 64 to each half clock. It runs in Verilator for the model bench and in Icarus beside the test logic, and both give the same bits. Every value in it comes from a block simulation of the netlist at the corner in force (model/blocks.py, model/timing.py, model/noise.py), so a slip in a cell moves the model. Only the mixer's 20 kOhm a side is a bench value.

## Equations

With v1 across C1, vg and v2 at ota1's input and output, x1, x2 at the integrator outputs, vg1, vg2 at their virtual grounds and b = +1 or -1 the retimed bit:

- C1: C1 dv1/dt = i_in - v1/Rs - (v1 - vg)/R1 - IFS b(t - t_odac)
- ota1's network: C2 d(v2 - vg)/dt = -(v1 - vg)/R1 - (v2 - vg)/R2
- ota1: v2 = -A1(s) vg with A1(s) = a0/((1 + s/p1)(1 + s/p2))
- int1: Ci1 d(vg1 - x1)/dt + Cv1 dvg1/dt = (-v2 - vg1)/Rin1 + (-vleg b(t - t_leg1) - vg1)/Rdac1
- int2: Cz d(vg2 - x2)/dt = (x1 - vg2)/R21 + (vleg b(t - t_leg2) - vg2)/Rdac2
- each integrator's OTA: dx/dt = -2 pi GBW (vlin tanh(vg/vlin) + x/a0)
- comparator, on the rising edge: b = sign(kx2 x2 - kleg3 vleg b(t - t_leg3))

The bit moves on the falling edge. Each DAC level moves from the old bit to the new one as an exponential that passes 50% at its measured delay, and odac's delay may differ between the rising and the falling bit. In power-down every state is zero. For 32 falling edges after pd falls, C1 and the integrators are held at zero, odac is away and ota1 settles, as in the circuit.

In test mode the source resistance is gone and the tester current drives C1.

## Noise

Each noise group (the source, odac, R1, R2, ota1, int1, int2, the moddac legs and the bias) is a white current at C1 with the density that .noise gives for that group, referred to the input over 10 kHz to 1 MHz. Each step holds a seeded Gaussian sample of variance S/(2 dt). ngspice's devices are silent in transient, so this noise is an estimate.

## Ideal loop

With `ideal`, the OTAs are ideal (virtual grounds at zero, no poles, no limits), and the netlist's measured coefficients and delays stay. With `modulator_only` as well, the input drives Rin1 directly. These two runs split the gap between the ideal loop and the real one into the coefficients' share and the circuit's.
