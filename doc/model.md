# Loop model

The model in model/fadc_model.sv is the whole loop in differential quantities, written as the circuit's node equations and integrated with fourth-order Runge-Kutta steps, 64 to each half clock. It runs in Verilator for the model bench and in Icarus beside the test logic, and both give the same bits. Every value in it comes from a block simulation of the netlist at the corner in force (model/switches.py, model/blocks.py, model/timing.py, model/noise.py), so a slip in a cell moves the model. Only the mixer's 20 kOhm a side is a bench value.

## Equations

With v1 across C1, vg and v2 at ota1's input and output, x1, x2 at the integrator outputs, vg1, vg2 at their virtual grounds and b = +1 or -1 the retimed bit:

- C1: C1 dv1/dt = i_in Rs/(Rs + Ron) - v1/(Rs + Ron) - (v1 - vg)/R1 - IFS b(t - t_odac)
- ota1's network: C2 d(v2 - vg)/dt = -(v1 - vg)/R1 - (v2 - vg)/R2
- ota1: v2 = -A1(s) vg with A1(s) = a0/((1 + s/p1)(1 + s/p2))
- int1: Ci1 d(vg1 - x1)/dt + Cv1 dvg1/dt = (-v2 - vg1)/Rin1 + (-vleg b(t - t_leg1) - vg1)/Rdac1
- int2: Cz d(vg2 - x2)/dt + Cv2 dvg2/dt = (x1 - vg2)/R21 + (vleg b(t - t_leg2) - vg2)/Rdac2
- each integrator's OTA: dx/dt = -2 pi GBW (vlin tanh(vg/vlin) + x/a0)
- comparator, on the rising edge: b = sign(kx2 x2 - kleg3 vleg b(t - t_leg3))

The bit moves on the falling edge. Each DAC level moves from the old bit to the new one as an exponential that passes 50% at its measured delay, and odac's delay may differ between the rising and the falling bit. Each odac edge also carries the charge that its switches add, q = q0 + k v1 for that direction, as a short exponential pulse. In power-down every state is zero. For 32 falling edges after pd falls, C1 and the integrators are held at zero, odac is away and ota1 settles, as in the circuit.

In test mode the input switch block terminates C1 (rtest a side) and the injector drives kinj times the tester current into it.

## Noise

Each noise group (the source, odac, R1, R2, ota1, int1, int2, the moddac legs and the bias) is a white current at C1 with the density that .noise gives for that group, referred to the input over 10 kHz to 1 MHz. Each step holds a seeded Gaussian sample of variance S/(2 dt). ngspice's devices are silent in transient, so this noise is an estimate.

## Ideal loop

With `ideal`, the OTAs are ideal (virtual grounds at zero, no poles, no limits), and the netlist's measured coefficients and delays stay. With `modulator_only` as well, the input drives Rin1 directly. These two runs split the gap between the ideal loop and the real one into the coefficients' share and the circuit's.

## Parameters

The bench `model` (model/bench.py, `make model CORNER=...`) measures every parameter, writes them to model.params in its run folder and runs the model. Each row below is from `signoff sim signoff/adc.toml model` at each corner, on the circuit of commit 56972ae.

| Parameter | How it is measured | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ron, Ohm | input switch, 10 uA at 0.5 V | 70.8 | 174 | 54.3 |
| rtest, kOhm | test-mode termination a side | 20.09 | 22.41 | 18.48 |
| kinj | injector current over tester current | 1.006 | 1.001 | 1.015 |
| c1, pF | current balance at C1, AC of the loaded core | 20.27 | 22.25 | 18.29 |
| r1, r2, kOhm | balances at C1 and at ota1's virtual ground | 9.99, 154.8 | 10.91, 169.1 | 9.08, 140.7 |
| c2, pF | balance at ota1's virtual ground | 1.091 | 1.200 | 0.984 |
| ota1 a0, p1, p2 | two-pole fit of -v2/vg, 10 kHz to 30 MHz | 2606, 19.2 kHz, 20.3 MHz | 4302, 12.3 kHz, 22.0 MHz | 887, 52.3 kHz, 19.0 MHz |
| rin1, rdac1, kOhm | AC of int1 from ota1 and from its legs | 100.0, 99.7 | 109.2, 108.8 | 91.0, 90.7 |
| ci1, cv1, pF | the same runs | 0.401, 1.070 | 0.441, 1.235 | 0.361, 0.925 |
| int1 a0, gbw, vlin | one-pole fit; tanh fit of the pair current with the first stage held | 2485, 182 MHz, 100 mV | 3258, 195 MHz, 84 mV | 1733, 167 MHz, 123 mV |
| r21, rdac2, kOhm; cz, cv2, pF | AC of int2 | 150.0, 199.5; 0.600, 0.339 | 163.8, 217.9; 0.659, 0.412 | 136.5, 181.6; 0.540, 0.313 |
| int2 a0, gbw, vlin | as int1 | 365, 27.7 MHz, 156 mV | 438, 30.6 MHz, 126 mV | 414, 30.4 MHz, 165 mV |
| kx2, kleg3 | divider at the comparator input | 0.9568, 0.0432 | 0.9568, 0.0432 | 0.9567, 0.0433 |
| ifs, uA; vleg, V | clock-to-DAC transient, loop opened at the comparator | 10.01; 0.995 | 9.88; 0.995 | 10.35; 0.994 |
| t_odac rise, fall, ps | falling clk to 50% of odac's step | 576, 536 | 922, 863 | 406, 383 |
| t_leg1, t_leg2, t_leg3, ps | falling clk to 50% of each leg's step | 756, 1563, 1667 | 1098, 1994, 2078 | 576, 1299, 1381 |
| tau_odac, tau_leg, ps | 20% to 80% time over ln 4 | 24, 668 | 71, 710 | 19, 589 |
| q_odac rise, fall, fC | odac's charge beyond the exponential step, in the step's direction | -0.53, -0.99 | 1.69, 0.32 | -2.03, -1.53 |
| q_odac slopes, fC/V | the same charge with the C1 nodes held 40 mV apart either way (model/charge.py) | 8.4, -8.0 | 4.3, -7.0 | 8.1, -7.5 |
| noise, pA/rtHz | .noise by device group, referred to the input | total 3.63 nA in band | 3.46 nA | 3.91 nA |

cv1 is larger than the 0.4 pF of the cross capacitors, most likely from the gate capacitance of int1's input pair. The integrators' gbw is a one-pole fit over 10 kHz to 10 MHz. The measured gains cross unity near 290 MHz (int1) and 42 MHz (int2), with a second pole near 100 MHz that the model does not have. ota1's gain levels off near 0.56 above 30 MHz through its feedback network, which no two-pole fit follows. The integrators' measured gains also show a second pole (about 85 MHz for int1 and 23 to 30 MHz for int2, from a two-pole fit over 10 kHz to 10 MHz). With those poles the model's spectrum at ff_hot read 7 to 9 dB below the transistors' (a run of the model with the poles added by hand, 2048 clocks). We think the fit overstates them, because above 30 MHz the measured gain levels off near 0.75 through the feedback capacitor, which a two-pole fit cannot follow. The model keeps one pole.

## Results

From bench `model` in `.ci/run` on commit e8d52e2. SNDR uses a -6 dBFS tone at 195.3 kHz (bin 100 of 65536 clocks after 256 of settling, Hann window, band to 1 MHz), and the check record is 262144 clocks long. The ideal figures keep the measured coefficients and delays.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stf_3m3, dB | 15.84 | 17.83 | 12.75 |
| droop to 1 MHz, dB | 0.50 | 0.45 | 0.55 |
| SNDR with noise, 65536 clocks, dB | 58.12 | 59.33 | 59.71 |
| the same, 262144 clocks, dB | 58.03 | 59.31 | 60.18 |
| SQNDR, no noise, dB | 58.94 | 59.64 | 62.26 |
| SQNDR, ideal OTAs, dB | 61.23 | 55.69 | 65.31 |
| SQNDR, ideal modulator alone, dB | 64.64 | 63.84 | 68.35 |
| SQNDR as the transistor spectrum (187.5 kHz, 2048 clocks), dB | 57.52 | 60.60 | 62.81 |

The ideal modulator alone with the netlist's coefficients and measured delays reads 64 to 68 dB. The ideal whole loop loses 3 dB at tt and 8 dB at ss_cold against it, and most of that is timing: at tt, with odac's delay set to zero the ideal loop reads 67.2 dB, and with odac and every leg at 0.4 ns it reads 65.3 dB (runs of the model by hand on the parameters of that bench). So the coefficients and delays take the larger share of the gap. The circuit takes 2.3 dB more at tt (58.94 against 61.23 dB), most of it odac's edge charge: the first cut of the model, without that charge and without int2's capacitance, read 60.81 dB. At ss_cold the real blocks read above the ideal ones. There odac's charge adds to the rising step as an earlier edge would, and the first cut read 54.53 dB.

The transistor spectra beside these are in the README. At reltol=3e-5 the transistor spectrum at tt read 2.3 dB above the run at 1e-4, so on transistors the simulator's tolerance still moves the figure, and the model stays within 3 dB of both.
