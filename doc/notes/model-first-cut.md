# Loop model: failures of the first cut

## Model steps of whole nanoseconds

The first runs of the model read 35 dB SQNDR for the ideal modulator alone, against 62 dB from a plain Python integration of the same equations. Its integrator states jumped by up to 45 mV a clock against that integration, every five or six clocks. Verilator 5.046 truncates `$realtime` to whole time units when it is used inside a product (`$realtime * 1e-9`), so the model's steps were 7 and 8 ns long and its DAC edges moved by up to half a nanosecond. The model and its testbench now read `$realtime` into a variable first. The ideal modulator then read 63.6 dB, and Icarus and Verilator give the same bits.

## A trace that was never written

The testbench opens its trace with `$fopen`, which returns 0 without a message when the folder does not exist, so a run could end cleanly with no trace. model/run.py now makes the folder, deletes any old trace or bitstream before the run and fails when none was written.

## Test mode without the termination

The first logic testbench drove 4.125 and 12.375 uA, 25% and 75% of a 16.5 uA test full scale, and the model left C1 open in test mode. The circuit terminates each C1 node with 20 kOhm in test mode (inswitch), so its test full scale is the normal 19.7 uA. model/switches.py now measures the termination, the injector's ratio and the input switch at each corner, the model uses them, and the testbench drives 4.925 and 14.775 uA.

## Kickback on the direct-path leg

In the DAC timing deck the comparator's kickback at the falling edge pushes the direct-path leg's current through zero before the bit moves, and trapezoidal integration rings on that node by about 0.6 uA. The first measurement took that crossing and read t_leg3 as 0.2 to 0.95 ns at tt. model/timing.py now searches for crossings only after the bit starts to move, averages the leg currents over 40 ps and takes the levels as time averages. t_leg3 then reads 1.67 ns.

## Trimming the integrators in one run

model/blocks.py cancels the static leg currents at each virtual ground so that the integrators rest balanced. Repeating `op` inside one ngspice run did not converge at ff_hot, and each attempt started from scratch. The balance deck now runs twice from Python, and each run's currents set the next run's cancelling sources.

## Spectra that the transistors did not confirm

The first cut with every block measured read 58.9, 55.5 and 65.2 dB on the transistor spectrum's tone and record at tt, ss_cold and ff_hot, against 58.0, 58.6 and 59.8 dB from `make sndr-transistor` at reltol=1e-4. At ff_hot the transistors showed a third harmonic of -64 dBc where the model showed -72 dBc. Three things were missing.

- odac's edge charge. The timing deck showed a charge of -2 to +1.7 fC beyond the exponential step on each edge, unequal between rising and falling edges, so it acts like an unequal delay. It is now a parameter of each direction.
- The charge's dependence on the C1 voltage, about 8 fC/V (model/charge.py, odac with its C1 nodes held 40 mV apart either way). It multiplies the signal by the bitstream's edge density and gives odd harmonics.
- int2's virtual-ground capacitance, 0.31 to 0.41 pF, which the block deck measured but the model had left out.

With them the model reads 57.5, 60.6 and 62.8 dB, within 3 dB of the transistors at every corner. A second pole in each integrator, from a two-pole fit of the measured gain, was tried as well. It moved the model to 51 to 52 dB at ff_hot, far below the transistors, so it was left out (doc on the loop model).
