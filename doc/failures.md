# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from ngspice 45
at the corner named, with every block as a schematic unless an entry says that a block was drawn. Most
come from runs of a block alone, outside the project's benches, and the bench is named where one gave
the figure.

## LNA

- **Gain of 10 dB and NF of 4.9 dB with M1 as one 100-finger device.** With rfmode=1 the kit puts a
  fixed 40 Ohm gate resistance on every instance. M1 is now 15 instances of 10 fingers, about 3 Ohm.
- **Input resonance near 2.0 GHz.** Cgs with the Miller part was larger than the hand estimate, so Lg,
  Ls and the tank were scanned again in simulation.
- **Current 1.8 % high against the replica.** The replica M2 runs at a low Vds, which left the replica
  M1 at a lower Vds than M1. The replica M2 is now M2 over 21 while the replica M1 stays M1 over 25.
- **ibias node at 0.884 V at ss_cold, above the DAC's 0.88 V compliance.** The rhigh between the
  cascode gate and vb was cut from 2.9 to 2.4 kOhm, which costs about 0.1 dB of gain at ss_hot. The
  node still passes 0.88 V at ss_cold from about 115 uA (bias code 13 and up). There the DAC's output
  falls 0.42 to 0.60 % short of its ideal steps from code 12 to 15 and stays monotonic (figures read
  from the review of the first cut, not run again here). Every corner and sample trims to codes 5 to 11,
  so this is left open.
- **NF rose from 2.69 to 3.00 dB at tt once the PA's off-state impedance sat on the pin.** The PA's
  5 kOhm costs 0.03 dB. The rest comes from the shunt capacitance at the pin (the PA's 100 fF and the
  bank's seven fixed units), which centres the match but moves the source impedance away from the noise
  optimum (bench noise with each part removed in turn). The worst corner stays at 3.86 dB, so this is
  accepted.
- **Transmit isolation of 13.1 dB at ss_hot with a 5.8 nH gate coil.** The trigger is fixed, so Lg
  was raised to 8.3 nH with a narrower M1, for about 0.1 dB more NF. The tx bench now gives 16.1 dB
  at ss_hot.
- **Cascode gate decoupling of 2 pF cost 0.5 dB of gain and 1.5 dB of S11.** It is now 4 pF.
- **Nonsense operating point at ss_hot with an ideal ibias source.** One intermediate sizing converged
  to 132 mA. It did not recur with the final sizes or with the DAC in place, and every current figure
  is taken from a transient.

## Low-gain mode

- **Low-gain input compression of -10.1 dBm at tt and -12.9 dBm at ss_hot with equal XM2h and XM2d.** In
  low gain M1's drain swung into triode, since the dump cascode was no wider than the one it replaced.
  XM2d is now 420 fingers, 3.96 times XM2h and 2.8 times XM2 and XM2h together, which gives -8.7 dBm
  at ss_hot (modes bench runs while the split was sized, not kept; the CI run gives the same -8.7 dBm).
- **The low-gain ramp stalled near -1 dBm ("trouble with node xdut.xlna.source").** The input coil at a
  large swing. The ramp ends at -2 dBm, and a tone that has not compressed by then prints that level as
  a bound.
- **Timestep too small at the falling lg edge.** The switch run had reltol loosened to 1e-3 and a 100 ps
  edge. It runs at the deck's 1e-4 with a 0.5 ns edge.
- **The return to high gain still drifted 0.13 dB in 32 ns at ss_cold.** This was put down to a slow
  bias DAC, and the bench then judged the return against the high-gain amplitude before the switch. The
  tail was g instead, as the next entry shows.
- **The LNA current took 0.6 us to come back after each lg edge.** The gate that turned on took its
  charge from ibias, which dipped from 0.797 to 0.564 V at tt and left the current at 1.13 mA against
  2.51 mA. vb followed ibias and pulled g down, and g came back through RB and the 20 pF on rf with a
  time constant near 0.27 us. The current was within 1 % of its final value only 0.58 us after the edge
  (a transient of the macro with lg toggled and no tone, at tt on commit adba6be, not kept). An off gate
  is now held at mid, the replica's copy of M1's drain, so it turns off at zero Vgs, and the gate that
  turns off hands the replica about the charge that the other takes from ibias. The modes bench now
  gives the current within 1 % after 0.08 us at tt and 0.29 us at worst (ss_cold, back to high gain,
  run R of the datasheet).
- **Off gates held at vb left XM2d on at ss_cold.** vb lies only 0.24 V under ibias, so the charge was
  smaller still, but the 1 um NMOS that holds an off gate could not pull it down to 0.64 V at ss_cold.
  After the return to high gain XM2d's gate stayed at 0.84 V and the LNA drew 2.64 against 2.47 mA.
  The off XM2d also leaked 41 to 44 uA in high gain (ss_cold and ff_hot) and cost 0.18 dB of high gain
  at tt (same runs, not kept). mid keeps the off gates at or below their source's voltage.
- **The gain switch was read against a moving value.** The bench took the final amplitude from the last
  32 ns of a 160 ns window, while the current was still coming back, and its log at tt read 0.12 us with
  the window 0.29 dB from the final amplitude. The bench now toggles lg for 2 us each way and takes the
  final amplitude from a window 2 us after the edge, which must lie within 0.1 dB of the window 0.2 us
  before. Unbroken tone for 4 us would take about an hour at tt, so after 120 ns the tone runs only in
  10 ns windows, switched by a gate in the tester port.
- **g seemed to fall 80 mV during the ramp.** A plain mean over unevenly spaced time points. Cycle means
  on a uniform grid show g steady within 1 mV.
- **Saved vectors went missing from one long save line.** ngspice cuts a long command line. The saves go
  in groups of 16 nodes.
- **Low gain read the same gain as high gain in the merged modes bench.** The bench set low_gain with
  alterparam before the tester's own set, which now writes every mode parameter and put it back to 0.
  The mode goes through the tester's set (modes bench at tt, 2026-12-23, before the CI run).

## Benches

- **NF read 0.21 dB high.** An instance temp of 16.85 C on the source resistor made it noisy as at
  317 K in ngspice 45. The source resistor is now noiseless and its 290 K noise is added in the figure.

- **No IIP3 figure at first.** ngspice 45 has no sum() on vectors, so the two-tone amplitudes came out
  empty. They now use mean() over the window.
- **S11 bench refused to run with one port.** The sp analysis of ngspice needs at least two ports, so a
  second port of 1 MOhm only listens at out, beside the mixer load.
- **Function bench took 147 s at tt with a crude first LNA.** The 50 ps step limit held through the 12 us
  of settling, where no RF is present. The limit is now 0.5 ns and the step control follows the RF,
  which gave the same gain within 0.03 dB of a 20 ps run and brought the run to about 100 s with the
  real blocks.

- **Function bench took 4 minutes at tt with 2 ps breakpoints over the whole tone.** Every breakpoint
  cost about three time points. The breakpoints now cover only the last 5 ns, the step limit is 5 ns
  through the settling, and a separate 35 ns run at an 8 ps limit measures the device voltages of the
  burst. The bench takes about 80 s a corner.
- **g_final measure failed with the 5 ns step limit.** Its 5 ns window held one time point. The window
  is now the 200 ns before the tone.
- **Every command bench stopped on "unknown subckt: xdut.xarm" once the coils moved to the receive
  arm.** The decks copied only the wheat subcircuit out of cells/wheat.sp. They now take the whole file
  without its includes, since signoff's netlist brings the leaf cells.
- **Timestep too small at the start of the transmit-from-power-down burst run.** A 10 ps first step
  after the reset stalled on the tx_en driver's supply at ss_cold. The run starts with a 1 ns step, and
  breakpoints every 8 ps cover the burst alone.
- **Trimmed bench found no PSP model in the ngspice library.** libngspice does not read the start-up
  file that signoff writes for the decks. The bench sends its lines as commands before it loads the deck.
- **`make` failed in a fresh clone.** The function target ran the macro with no drawn leaves, since
  only `make check` built the GDS and the merged netlists. The layout target now brings both, and
  every target that simulates the macro depends on it.

## Bias DAC

- **NMOS mirror 7 % high at tt.** The reference diode sat at 0.33 V while the unit drains sat at 0.7 V,
  and the long sg13_lv_nmos still moves 4 to 7 %/V with drain voltage. Every unit now sits behind a
  low-voltage cascode, biased by the rhigh in the reference path.
- **PMOS output lost 11 % of its current near vdd - 0.2 V.** One long PMOS cannot hold 1 % with 0.2 V
  across it (even 160/10 um lost 1.2 %). Each output unit is now a self-cascode pair.
- **Very wide single-finger PMOS raised Vsg.** The model has a width effect, so the PMOS is drawn as
  fingers of about 10 um.
- **9 % overshoot on a code step from 8 to 15.** Units that switched on pulled their collapsed drains
  up and kicked the shared gate line for about 200 ns. Decoupling did not help. An off unit now steers
  its current to vdd, so its drain never collapses.

## Trim bank

- **Bank Q of 14 at code 0, ss_hot.** The 25 um rhigh that biases an off midpoint loaded the branch.
  It is now 50 um long, which raises Q to 23 for 9 fF more off capacitance.
- **Branch Q of 16 to 22 with 6 and 8 um switches at ss_hot and ss_cold.** The switches are now 10 um
  wide (ng = 2, drain in the middle), which gives Q of 27 or more at every corner.

- **Best match about 350 fF above code 8, past the top of the bank.** The first cut's bank only deepened
  the match. Seven fixed units were added to the array, and the PA's off-state capacitance also counts.
  The best code at tt is now 8.
- **Off switches at 1.56 V at ff_cold with 0 dBm from the PA, near the kit's 1.6 V.** Their midpoints
  rested at vdd. They now rest at half the supply, and the function bench gives 1.39 V at ff_cold with
  +4 dBm for every transistor of the macro, with the bank drawn. The old hold gave 1.70 V there, with the
  bank as a schematic.

- **About 10 Ohm between each switch's drain and its capacitor's plate, bank Q 28.1 at code 0, ss_cold,
  with wire resistance extracted.** The plate reached the drain through single cuts. Via arrays on every
  level under the plate took the path to 3.2 Ohm, of which 2.2 Ohm was the device generator's own drain
  contacts and Via1. The switches now have two contact columns and a drawn Via1 array on every drain, and
  the path is 1.90 Ohm (`make review-rc`).
- **half shorted to vss after the rows moved apart.** The divider's foot contacts landed on the units'
  outer Metal1 rails. The divider foot moved up by 1 um.
- **Metal2 notch and enclosure errors in DRC.** The plate path's Metal2 stopped 0.015 um short of the
  bias resistor's pad, and the taller Via1 region left corner cuts with too little enclosure. Metal2 now
  ends on a strip over the drain and extends 0.06 um past the Via1 region.
- **Two Via2 rows drawn as one.** A 0.60 um Via2 area fits one row of cuts in Magic's output. The area is
  0.62 um.
- **A full Metal2 plate added 22 fF at code 0.** It lay over the vss rails. Metal2 is now a strip over
  the drain, which leaves 13 fF.
- **Distributed hold resistors take the code-0 Q from 36.4 to 23.2 at tt.** The kit's rhigh puts its
  body capacitance at its ends, and the review run with each hold split into ten segments shows the RC
  line. No rhigh length helps, and a pair of minimum MOS devices as the hold sagged 0.23 V below half at
  tt and settled to only 0.31 V within 1 us. The hold stays (see the design review).

- **Best match below code 0 after the low-gain cascode was added.** The off XM2d loads M1's drain, and the
  trim kept code 0 at four corners. The bank's fixed part went from seven units to one, and the array is
  redrawn with eight columns. The deepest S11 at 2.44 GHz at tt is at code 7 again (two fixed units left
  it at code 5).
- **Gate bars too close to the drain strips (M1.e).** The Metal1 gate bar of each bias line's inverter
  stood 0.21 um above a 0.36 um drain strip over 1.62 um, where 0.22 um is needed. The via's pad splits
  the strip's edge into two 0.61 um pieces, shorter than the rule's 1.0 um run, so the kit's deck passed
  it. The bar now sits 30 nm higher.

## Control and power-down

- **The DAC never woke.** The reference switch's terminals were written in the wrong order, with the
  drain at the pin and the gate at the DAC side. The order is now drain, gate, source, bulk.
- **0.49 uA in power-down at tt with only the switches opened.** About 1100 um2 of unit gates sat at the
  floating pin's 1.19 V and tunnelled. A series PMOS now cuts the pin off and the gate line is pulled to
  vss, which leaves 0.012 uA.
- **Device voltage of 1.369 V at ff_cold after the code filters.** The tx_en buffer overshoots vdd by
  49 mV as it falls, and the hold's NOR saw it. tx_en now reaches the NOR through 20 kOhm and 50 fF.
- **Hold switch at 1.35 V at ff_cold.** The NOR's output dipped 29 mV below vss on tx_en's fall, through
  the overlap of its PMOS. The NOR's NMOS is now 1 um and its PMOS 0.5 um, behind the tx_en filter.
- **The power-down figure left out the logic pins.** At ff_hot in power-down m3 takes 28.7 nA from its
  driver, and no supply figure saw it. The power-down bench now reads every logic pin through a 0 V
  source and adds each current that flows into the macro.
- **Bench reference of 9.87 uA at ss_cold.** A 20/2 um mirror's channel-length modulation, with the pin
  0.37 V below the supply. The bench part's mirror is now 8 um long (9.92 uA).

## Trim

- **Match code one or two below the deepest S11.** The sum of the plain port's gains at 2.40 and 2.48
  GHz moves by about 0.05 dB over the codes, since near the match a gain moves only in the second order
  of the detuning. The tester now also reads both edges through a series inductor and a series capacitor
  in its port.
- **Detuning crossing two codes off at ss_hot.** The first rule took the zero of the inductive less the
  capacitive gains. That zero is where the port's reactance vanishes, and at ss_hot the real part moves
  with the code enough to put the deepest S11 two codes higher. The pick now recovers the port's
  impedance from all three readings at each edge.
- **Picks spread over four codes with 0.05 dB of noise.** Fitting the recovered impedance with quadratics
  over the codes followed the noise. The fixtures went from 50 to 100 Ohm, and the fit is now a constant
  conductance and a straight susceptance at the pad, as the bank adds one unit's susceptance a code. An
  exact fit of that model to all 48 readings, with a sloped conductance, kept the same one-code offsets
  (scripts run once on the stored sweeps, not kept).
- **Two codes from the deepest at ff_hot in 11 of 200 draws.** The minimum there was flat within 0.5 dB
  over four codes, and it was a listed miss until the bank was recentred (below), after which every
  stored sweep passes.

## Review runs

- **Transient stop time unread in the ESD deck.** A .param is not a control vector, so `$&t_stop` failed.
  The deck has a fixed .tran line and reads its settings through sources.
- **Diode currents at +4 dBm read 0.24 mA.** The kit's diode reports its junction's displacement current
  with the conduction current. The bench subtracts the time derivative of the junction charge.

## Trigger

- **On-resistance of 20.4 Ohm at ss_hot, against an aim of 16 Ohm.** The device is fixed at four 10 um
  fingers, so the lever is the gate coil. Transmit isolation still has margin (see the design review).

## Real-number model

- **Model 0.16 dB under the transistors at every code, tt.** The LNA block that gives the model's
  parameters was first fed from an ideal current source. In the macro the bias DAC's wide PMOS outputs
  add their capacitance to the cascode gate beside Cvc, which lifts the gain. Each copy of the LNA in the
  model bench is now fed from its own bias DAC, and the error fell to 0.012 dB. Both figures are from a
  prototype of the model bench at tt on 2026-12-23, not kept; the model bench in CI gives 0.012 dB.
- **PSP's operating-point capacitances of the RF device are not usable.** For one M1 cell, cgg reads
  1.7 fF while the gate admittance at 2.44 GHz gives 46.7 fF (a deck of one M1 cell at its tt operating
  point, run once on 2026-12-23 and not kept). The model takes gm from the operating point and Cgs from a
  fit to the LNA's AC response.
- **Gate fit without the source voltage was degenerate.** Fitting Cgs, the source coil and the gate
  wiring to the gate admittance alone gave 8 nH of source inductance and 180 fF of Cgs (prototype at tt,
  not kept). The fit now also uses v(source)/v(g) from the same drive, and the model bench gives Cgs of
  611 fF at tt in CI.
- **Model stopped at its parameter file in Icarus.** Icarus 13 compared a string in a case statement as
  zero bits wide, and it has no unpacked array parameters. The names are now compared with if statements.
- **Tank fit from the supply drive took in XM2d.** XM2d's drain sits on vdd_lna, so the copy driven at
  the supply end loaded it (2.09 pF, 1.83 nH and alpha 1.94 at tt, code 8, a prototype run not kept).
  The tank is now taken from a drive at out, and alpha is 1.01 at tt (run CI of the datasheet).
- **Low gain moved M1's bias.** The wider cascode raises M1's drain voltage, 2.68 against 2.51 mA at tt
  and code 8 (prototype, not kept). Low gain has its own input-device parameters and mirror line.
- **Verilator inferred latches once power-down skipped the device terms.** Some locals were set only with
  en high. They are zeroed at the top of the always block.
- **The macro's power-down transient took 79 s at tt.** A 4 us transient of the whole macro. It is now
  2 us at a 20 ns step, averaged from 1 to 2 us, about 20 to 25 s.

## Drawn LNA core

- **The drawn core moved the match below code 0.** With the gate coil at 8.3 nH, the merged extraction
  gave its deepest S11 at 2.44 GHz below code 0 at tt (-13.3 dB at code 0, -11.9 dB at code 8), and the
  trim kept code 0 with -11.5 dB over the band. The core's own wiring at g (88 fF, 33 fF of it to source)
  and at source and cascode changes the input network more than the estimates did. Match sweeps at tt
  with the coil at 7.4, 8.3, 9.2, 9.8, 10.4 and 11.0 nH (make sweeps on the first drawn core, not kept)
  put the deepest S11 at code 7 with 9.8 nH. The gate coil is now 9.8 nH.
- **mid shorted to cascode.** The first riser that brings mid to the off-gate holds landed its Via1 on
  the replica's mid strap, under the cascode strap's Metal2, which runs over the replica. The cascode
  strap now jumps the riser on Metal4.
- **The riser met Rc's vb lead.** Metal3 at 0.04 um from Rc's west lead (M3.b). The riser runs between
  Rc's two leads.
- **The finger merge refused the end dummies.** A transistor with all four terminals on vss fitted no
  instance. Such dummies are dropped, as LVS drops them.
- **Input capacitance bound of 400 fF.** The schematic alone gives 489 fF at g at tt, and the drawn core
  497 fF, so the first bound could never be met. The row now keeps the range that the bank recentres,
  six codes of about 10 fF either side of the drawn core's figure at tt.
- **A planted fault in the schematic no longer reached the macro.** rb_tenfold lengthened RB in
  cells/lna.sp only, while the macro now simulates the netlist extracted from the layout. The patch now
  lengthens RB in both, and the fault's build makes the layout and the merged netlist again.
- **Wide Metal2 too close along the row (M2.e).** The cascode strap's Metal2, 0.67 um wide, stood
  0.21 um from the source and drain bars on both sides over the whole row, where lines wider than
  0.39 um need 0.24 um. The kit's KLayout deck passed it. The strap now keeps within 5 nm of its
  Metal1 and stands 0.24 um from both bars.

## Drawn bias DAC and control leaf

- **Unit devices left behind when placed.** The shared place procedure moved a cell east and then
  north, and Magic refuses a move that ends on an identical copy, so some of the DAC's equal unit cells
  stayed at the origin. place now moves a cell in one step. The other four layouts are unchanged by it
  (an XOR of their GDS before and after, every layer empty).
- **The finger merge found no instance for the DAC's unit cells.** netgen matches nets of identical
  neighbourhoods inside equal subcircuits by choice, and signoff extract leaves such nets under Magic's
  place names (120 of them, net_26_95_154_96 and the like), so no finger fitted a schematic instance.
  layout/merge_fingers.py now names each such net from its devices: model, length, terminal and the
  names of the other terminals, taking a net of the schematic with the same set. The LNA's merged
  netlist is byte for byte the same as before.
- **The DAC's code sweep stepped from code 7 to 8 at once.** Newton's method started far from the new
  point and needed ngspice's transient fallback. The bits now ramp between two codes over a sweep in
  tenths of a code. A sweep in fifths, tried once, took 258 s in CI against 184 s for tenths.
- **A step of 0.48 at code 15 in one sample of the schematic.** At reltol 1e-4 the sweep stopped on the
  sum node about 2 mV from its solution, and the last step read 1.56 against 3.12 uA, while a lone point
  at code 15 gave the full step. The sweep runs at reltol 1e-6, and the schematic's largest step error over
  the 16 samples is 0.043 of a step (`make dac` on commit 12fcfb4).
- **The model row failed at tt with the drawn DAC: 5.14 dB of gain error at bias code 11.** Direct
  Newton fails on every operating point of the macro's blocks, and ngspice's dynamic gmin stepping
  returned one at bias code 11 with g at 0.500 V against vb at 0.560 V, 60 mV across RB with no current
  to carry it, as if gmin were still on. M1's gm came out at 18.9 against about 34.7 mS, and the model's
  fit took it. Source stepping (ngspice's gminsteps=0) gives g equal to vb at that code, but it did not
  converge in 10 minutes on the first receive point at ss_cold, nor on the power-down block at tt. The
  model bench's receive runs therefore keep gmin stepping, check that each copy's g lies within 1 mV of
  its vb, and solve a point that fails again by source stepping. Every other bench's operating points also pass through
  dynamic gmin stepping (the CI logs of commit 97a50cd), and they were not checked for the same error.
- **The leaf benches loaded their leaves with ideal parts.** The DAC's sweep held ibias at 0.6 V, while
  the LNA's replica sets it near 0.82 V at tt and leaves the PMOS mirror less headroom, and the hold
  bench loaded hold with an ideal 390 kOhm for the bank's divider. The DAC now feeds the LNA core and
  the hold the trim bank's cell. At tt the DAC's largest step error went from 0.0002 to 0.0026 step
  and its code-8 current from 100.22 to 100.10 uA, and the hold's drop from 2.995 to 3.003 mV
  (`signoff sim` at tt on commit 93b7e9e).
