Design review of the Litvane plan
=================================

The plan was read against the specification before any design work, by readers who had only the two
documents, and each fault was worked through a concrete case. A second reading of the revised plan added
R1 and R2. A run of the first cut at the corner crossings, and a reading of the drawn-core plan with the
netlists, added C1 to C8. Building the behavioural model, its PAM-5 record and the planted fault on it
added M1 to M5. A reading of the landed amplifier's netlists, benches, model and layout, with the drawn cells
extracted and one run on the extracted core, added T1 to T4 and L1 to L5. A reading of the modes, the
redrawn core and the model's new figures, with runs of its own and a timed clean-clone CI run, added G1 to
G13. A reading of the pin tables and training text against the cells' inputs added P1. The table keeps each
case, what was done about it, and the bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 9 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - MS1 and MS2 in series pass at most an eighth of the tail, so the V/I clips at 125 uA and THD is near
       -9 dBc at 2 Vpp.
     - serious
     - MS1 and MS2 in parallel between the tail nodes, Ws = Wi/7.
     - vi_dc (DC transfer past 1 V peak and THD of the V/I current alone), thd row
   * - D2
     - A bare diode pair reaches cut-off at 75 uA against 125 uA needed at full scale (-21 to -25 dBc).
     - serious
     - PMOS pair at about 1 V of overdrive with an rppd shunt carrying about half of the signal.
     - load_thd (THD against alpha and shunt), thd row at every corner
   * - D3
     - NMOS switches from the V/I drain lose 0.4 V to body effect and leave no headroom at ss, 3.0 V.
     - serious
     - PMOS V/I and PMOS switches in one n-well per side tied to the V/I drain, folded into NMOS sinks.
     - margins at ss_cold and ss_hot, thd row at ss_cold
   * - D4
     - Dump pairs sized for 0.25% split error put 15 pF on the V/I drain and cut the bandwidth to 75 MHz.
     - serious
     - Unit split error near 0.9% sigma at about 0.3 V of switch overdrive, both nodes in the pole budget.
     - bandwidth row at every corner, mismatch_yield row, atten_dc
   * - D5
     - A 6 mS PMOS follower fills the load node with its Cgd and limits the bandwidth to 115 to 140 MHz.
     - serious
     - Follower at low overdrive, load node budgeted with every contributor.
     - bandwidth row at ss_hot
   * - D6
     - At ss, 3.0 V, 0 C the 0 dB full-scale output needs 2.99 V of stack.
     - serious, open
     - No fix closes it on paper. The load overdrive and the 0 dB code's centring are the levers.
     - thd row at ss_cold (-42.7 dBc, extracted core), margins at ss_cold (follower sources 75 mV, schematic)
   * - D7
     - A replica set at tt leaves 18% of each echo at ss_hot, since Gm moves with the corner.
     - serious
     - The function bench scales the replica from main and replica paths measured in the same run.
     - function row at every corner
   * - D8
     - With enable low and the DAC still driving, the fold nodes fell to -0.6 V.
     - moderate
     - The DAC sources current, and enable-low clamps hold the fold nodes at vss.
     - startup bench (enable falling and rising with the replica current on)
   * - D9
     - A code change from 111 to 000 turned every unit off at once and dropped the V/I out of saturation.
     - moderate
     - Drivers turn a gate on well before the complementary gate turns off. Since the switches grew, seven
       units turning on at once also took the V/I drains to -0.15 V; the units now turn on one after another,
       a slot apart, each turning-off line held until the last has turned on.
     - code_change rows at the four locked corners (drains and wells above vss, gate lines within 0.1 V of
       the rails, overlap, settling within 100 ns)
   * - D10
     - A 50 kOhm DAC model drew 50 to 60 uA beyond its 100 uA.
     - moderate
     - The DAC is 100 uA with 1 MOhm and 0.3 pF, in one stimulus file that every bench includes.
     - benches/stimulus.spi
   * - D11
     - Transient THD over 20 samples and four corners could take 70 to 200 CPU-minutes.
     - moderate
     - Corners and samples run side by side, THD over eight periods after three of settling.
     - CI run time, in the README
   * - D12
     - With the V/I at its own third-order null, a strongly expanding load (alpha 0.4, half the signal in
       the pair) gives -33 dBc.
     - serious
     - A load close to linear by itself (shunt 10.5 kOhm, alpha 0.6), both set on the THD sweep.
     - load_thd, thd row
   * - D13
     - The load pair's overdrive grows with temperature, so at ss_hot the load node's low peak falls below
       what the common-gate stage needs.
     - serious, open
     - No fix on paper. The pair's overdrive, the CG and sink overdrives and the sink's degeneration are the
       levers.
     - margins at both slow corners (common gate 89 mV at ss_hot, schematic), thd and mismatch_yield rows
   * - D14
     - With the tt sizes the bandwidth falls to 142 to 149 MHz at ss_hot.
     - serious
     - Pole budget set at ss_hot.
     - bandwidth row at ss_hot (172 MHz, extracted core), ac bench pole split
   * - D15
     - With the replica port open the common-gate current rises, the gain falls and the load clips.
     - moderate
     - Datasheet gives the open-port gain and swing.
     - load_dc and thd once with the port open, recorded in the README
   * - D16
     - Ratioed inverters give a turn-off edge only two to four times slower than turn-on, too little for
       make-before-break with PMOS switches.
     - moderate
     - Current-starved pull-ups, at least 15 times slower.
     - atten_edges (edge ratio at every corner), code_change
   * - R1
     - With repp on fp, a current into repp raises outp - outn, so the circuit adds the replica where the port
       equation subtracts it. A signed scale in the function bench would hide the flip.
     - serious
     - repp drives the n-side fold node and repn the p-side one. The function bench takes the replica's
       polarity from the port equation and only its size and timing from the measurement, and refuses a
       phase beyond 20 degrees.
     - function row, load_dc (transimpedance is negative)
   * - R2
     - At ff and 85 C the switch threshold is lower, so a switch with its gate at vss may leave saturation
       with the fold node near 0.5 V, and the +6 to +12 dB step grows.
     - serious
     - The fold node is set by an rppd drop (0.39 V at tt), which falls with the bcs resistors of a fast
       corner, so the switches keep 73 mV of margin at ff, 85 C, 3.0 V and full swing. Gain steps and THD
       are held to the specification's limits at ff, 85 C, 3.0 and 3.6 V. The fold sinks are then the
       closest devices, with 12 mV.
     - Superseded by C1: the margin held only with bcs resistors, and fell to 0 mV with wcs ones.
   * - C1
     - At ff, 85 C with wcs resistors the fold level (an rppd drop) rises while the switches' saturation edge
       falls, so the dump switches reach 0 mV of margin and the +6 to +12 dB step reads 6.37 dB at 3.0 V and
       6.48 dB at 3.6 V. The switches' output conductance also puts the step 0.19 dB high everywhere.
     - serious
     - A switch replica across the fold-level rppd holds the fold below the switches' saturation edge, and
       the switches are 0.8 um long. Worst step over the 32 crossings 6.15 dB, with 51 mV of switch margin.
     - signoff/litvane_crossed.toml (steps with mismatch samples at ff, 85 C, 3.6 V, wcs), crossings record,
       mc-lowv step spread, atten cell row (fold nodes behind 270 ohm)
   * - C2
     - At ss, 85 C with bcs resistors the fold level falls and the fold sinks leave saturation (-9.6 mV at
       +12 dB full swing).
     - moderate
     - Reference, legs and sinks widened by one factor, so the sinks run at a lower overdrive. 7.7 mV there.
     - margins at ss, 85 C, 3.0 V, bcs (make margins), a corner of signoff/litvane_crossed.toml
   * - C3
     - With the load mostly rppd, the 0 dB gain reaches +1.8 dB at ff, 0 C, 3.6 V, wcs. The cross pair then
       drops into triode at the peaks and THD is -34.7 dBc.
     - serious
     - Shunt shortened to 8.8 kOhm, centring the 0 dB code 0.8 dB low. -39.3 dBc there, every crossing met.
     - crossings record (thd at all 32), thd row in signoff/litvane_crossed.toml
   * - C4
     - load_dc's gap was sweep lag (0.38 to 0.50 mV of the 1 mV row), which extracted capacitance would eat,
       and the row cost 80 transients.
     - moderate
     - Two DC sweeps, up then down, each point from the last solution.
     - load_no_latch row, load_latch fault (1859 mV at tt with alpha 2.4)
   * - C5
     - The margins bench probes schematic device names, which extraction renumbers.
     - minor
     - make margins runs it with --schematic.
     - make margins
   * - C6
     - fp and fn each run along both attenuator rows; side by side at minimum spacing their coupling would
       count twice (about 170 fF a node against 60 fF).
     - moderate
     - The fold tracks sit on opposite sides of each row with the source track between them.
     - extraction of litvane_atten (fp to fn 10.7 fF), bandwidth row
   * - C7
     - The extraction holds no n-well junction, so the attenuator wells on dp and dn and the V/I wells on sp
       and sn would be missing from the signal nodes.
     - moderate
     - Estimates from the drawn well areas and perimeters at the kit's junction figures stay in the top cell
       (172 fF on dp and dn, 113 fF on sn, 70 fF on sp).
     - bandwidth row on the extracted core
   * - C8
     - Fast, cold, 3.6 V with wcs resistors: the follower current sources leave saturation at the +12 dB high
       peak, where the output is up to 1.1 dB over full scale.
     - moderate, open
     - No row is taken there. The crossings stand as corners of the crossed configuration, whose rows are met.
     - signoff/litvane_crossed.toml, crossings record
   * - M1
     - The model fitted from DC sweeps alone gives -54.8 dBc at the thd row's tone at tt against -43.9 dBc
       from the transistors. At speed the attenuator adds about 5 dB of HD3 at the V/I drains, which no DC
       sweep shows, and the load's cancellation is lost.
     - serious
     - Each stage adds the time derivative of a second polynomial, fitted from a 25 MHz tone and checked at
       15.625 MHz. Each stage's filter is a rational fit with stable poles, since the load's transfer peaks
       and the common-gate stage's dips.
     - model_thd_agreement row (0.10 dB at tt); the model bench prints it at every corner (0.06 to 0.64 dB)
   * - M2
     - A function-bench record that ends at 3.0 us, inside the window that ends at 3.035 us, drops the
       filesource to zero, and the echo suppression reads -1.9 dB with no message.
     - moderate
     - The function bench's post step reads the deck's filesource records, its transient stop and the replica
       delay, and refuses a record shorter than the stop plus the delay. The model's symbol records check
       their length against the settling, the echoes and the window.
     - tests of the record checks (a record ending at 3.0 us fails), function row
   * - M3
     - The replica taps are trained at each corner, so they absorb a gain error of the main path, and a slip
       that moves the gain can leave the PAM-5 SNDR unchanged (38.76 dB at tt with one unit on the wrong fold
       node, as without it).
     - moderate
     - The model's own gain steps are project rows in the models configuration, at the specification's step
       limits.
     - model_step rows; short_attenuator_unit fault (+6 to +12 dB step 4.90 dB)
   * - M4
     - The trained replica asks up to 207 uA at ff_cold for the record's echoes, against the port's 200 uA
       (100 uA of signal a pin). The DAC clips on 3 of 2048 symbols there, and on 160 at 1.5 times the echo,
       where SNDR falls to 22 dB. At tt the largest echo that holds 34 dB was 1.19 times the record's.
     - moderate
     - The port's DC current, and so its signal range, is raised to 150 uA a pin (300 uA differential); the
       fold sinks take the extra 50 uA each at the same density, and the supply power does not change, since
       the DAC supplies the current. At tt the 0 dB code now holds 34 dB up to 1.75 times the record's echo.
     - datasheet (largest echo at each code and corner, model), make pam5
   * - M5
     - Sixteen mismatch copies of the amplifier in one operating point took 170 s per code in gmin stepping,
       more than the rest of the model bench.
     - minor
     - One operating point with KLU, sixteen copies at each of the 0 dB and +12 dB codes (about 90 s). The
       sigma from sixteen samples is known to about 18%, which the datasheet says.
     - model bench
   * - T1
     - The function bench set the replica DAC's delay at each corner from the circuit's own phase at 20 MHz
       (0.50 to 0.58 ns), and the model's PAM-5 record trained the DAC's phase at each corner. A PHY's DAC
       cannot retune its phase per corner; without any delay the suppression is about 16 dB.
     - serious
     - One replica timing for every corner: the DAC's edges 0.54 ns after the hybrid's, in the function bench
       and the model's record alike. A delay inside the port is no option (about 2 pF on the fold nodes).
       The datasheet gives the suppression against a timing error of 0.5 ns either way.
     - function and function_typical rows with the fixed delay; pam5_sndr row; a test that the bench's delay
       is the model's; datasheet (suppression against timing error, model, with the tt transistor point)
   * - T2
     - The drawn cells' own benches held the fold nodes at ideal voltages, fed ideal currents under the load
       or drove the gate lines from ideal sources, so no row saw the real next stage.
     - moderate
     - Each cell's bench is the whole amplifier with only that cell extracted and the others from their
       schematics, ammeters between the cells, gain pins through 50 ohm with 1 ns edges.
     - the four drawn cells' configurations; atten_dc
   * - T3
     - Doubling the model's noise power, dropping the noise from the PAM-5 record, leaving the .noise density
       output-referred or using the +12 dB density at every code each passed every test, and the fitted
       offset was printed but never used.
     - moderate
     - Tests that fail on each of the four. The record carries one drawn offset, entered as a fold-node
       current so that the load and followers make its HD2.
     - pytest (test_model), model bench (pam5_offset_mv, pam5_sndr_no_offset_db)
   * - T4
     - The model met the transistors only at the THD row's tone, where its frequency-dependent terms were
       also fitted; the broadband record was never compared.
     - moderate
     - The model bench runs the transistors and the model on the same 170-symbol PAM-5 record with echo and
       replica, noise left out of both, and computes each SNDR the same way.
     - model_pam5_agreement row (within 2 dB at tt); the datasheet gives it at every corner
   * - L1
     - Every dp unit sat in the upper attenuator row and every dn unit in the lower one, so a gradient across
       the rows became a side-to-side error; f and g0 were centred 9.4 um off the array's centre.
     - serious
     - Each unit split into two halves, one in each row, the sides crossed (dp upper left and lower right).
       Every group's, side's and unit's centroid is at the array's centre, to the drawing grid.
     - litvane_atten configuration (DRC, LVS, its step row), design note "Attenuator rows crossed between
       the sides"; mismatch runs do not model gradients, so the centroids are computed from the drawing
   * - L2
     - The load's dummies sat on islands of their own and MD1 and MX1 took both row ends: lp carried 7.07 um2
       of drain against 3.95 um2 on ln, and 18.7 against 12.4 fF of wiring. The shunt's body extracted as a
       floating net.
     - moderate
     - ABBA with the dummies on the row's diffusion and each drain two end stripes, lp and ln mirrored: equal
       diffusion, 18.58 against 18.49 fF. The floating body net stays: Magic puts every resistor body's
       capacitance on a net of its own, and the kit's rppd model already holds it.
     - litvane_load configuration, load_no_latch row
   * - L3
     - The summing pair's fp source island was 24.2 um2 against 21.2 um2 on fn.
     - moderate
     - ABBA BAAB with end dummies on the source stripes: 28.0 um2 on each, 23.42 fF of wiring on each.
     - litvane_sum configuration
   * - L4
     - The V/I's sn well was 1197 um2 against 879 um2 on sp (113 against 70 fF), dn carried 48.4 um2 of drain
       against 41.8, and the wells were linear capacitors.
     - moderate
     - Four equal wells (sn, sp, sp, sn), equal drains, and every signal well modelled by the kit's n-well
       to substrate diode (ddnwpsub) at its drawn area and perimeter.
     - litvane_vi configuration (V/I HD2 -113 dBc extracted, against about -82 dBc before), thd row
   * - L5
     - The attenuator's fold tracks carry about 1 mA on 1.35 um of Metal2, and no current-density rule had
       been checked.
     - moderate
     - A table of every core trunk's width and DC current at 85 C against the kit's rule (SG13G2 Process
       Specification, section "Maximum Current Densities"). No trunk is over it; the load's Metal1 vdd ring
       must be fed on its Metal2 tracks, not at the label alone.
     - doc/results/trunk_widths.md
   * - G1
     - A clean-clone CI run took 51.6 minutes on 8 cores, about 250 core-minutes of CPU, past what a 2-core
       machine can run in 120 minutes once the macro and the locator are added.
     - serious
     - A CPU budget of 130 core-minutes before the macro and the locator (200 with them), measured by
       /usr/bin/time around make check and printed by CI. THD transients at 0.2 ns over one period after three
       of settling (0.003 dB at most from before); the function bench's burst at 0.3 us, its records at
       ngspice's plain integration tolerance and a 0.5 ns cap; the model's transistor THD at tt only and its
       PAM-5 comparison in a bench of its own at tt; each fault aimed at a project row at tt without samples;
       the start-up bench's idle time cut. The mismatch and noise rows stay on the extracted core. The drawn
       cells are simulated with each transistor's fingers merged into one instance (m copies), which halves
       the PSP devices of every whole-amplifier bench and gives Magic's figures.
     - the CPU time that CI prints, 103.5 core-minutes in a clean-clone run that shared the machine; README
       run-time table; design notes "Cost of the THD transients and the planted faults", "Function bench run
       time" and "Fingers merged in the simulated extraction"
   * - G2
     - The model's PAM-5 agreement (0.24 dB) held on one 170-symbol window with each side at its own best
       ADC phase; other windows and records gave 1.4 to 2.9 dB, the model always high, and its best phase
       was a one-sample spike.
     - serious
     - One ADC phase for both (the transistors' best), three windows of 140 symbols, the worst held, the rms
       of the difference printed. The model read high through the edges because the replica current shares
       itself with the attenuator's output at the fold nodes, which the model passed whole to the summing
       stage; the replica now reaches the fold nodes through its own fitted path. Two further attempts that
       did not help are recorded.
     - model_pam5 bench, model_pam5_agreement row; design note "Model against the transistors on PAM-5"
   * - G3
     - The function bench's replica scale followed the corner and its DAC was an unclipped source, so a
       fault in the main gain or Z_T was met with more current, past the port's range if need be.
     - serious
     - The DAC clipped at the port's range (0 to 300 uA a pin) with 1 MOhm and 0.3 pF, the peak current
       asked printed and held by a row. The README says what is set per corner (the replica's scale, the
       record's taps and ADC phase) and what never is (the replica's timing).
     - function_replica_range row; design note "Replica DAC in the function bench"
   * - G4
     - A model that took the +12 dB code's noise density at every code, and a record that dropped the drawn
       offset from its waveform, both passed every test.
     - moderate
     - Tests with known answers: a two-code model with unequal densities checked per code in both orders,
       and an offset through a square-law follower that must move the SNDR by a computed amount.
     - pytest (tests/test_model.py, tests/test_pam5.py)
   * - G5
     - The largest echo held at 34 dB was quoted from the project's own records only (1.75 times at tt);
       other seeded records gave 1.41 to 1.72 times.
     - moderate
     - The datasheet gives, at every code and corner, the lowest and highest largest echo over three seeded
       records, and the DAC current at the lowest.
     - datasheet (largest echo at each code); tests of its worst-record pick
   * - G6
     - Opposite-direction and skewed code changes turned two units on together (011 to 100 at ff_cold, 0.26
       ns apart; with g2 1 ns ahead, twice), and a late g2 let g1's hold release while g2's dumps turned on.
     - serious
     - The code_change bench now changes 011 to 100 and back with the pins together and with g2 0.5 ns ahead
       and late, at every corner, and the pin table allows 0.5 ns of skew: with 1 ns two units turn on
       together at ff_cold and a dump line dips to -0.107 V. Every code-change row holds with 0.5 ns, on the
       drivers' schematic (lowest drain 0.651 V, lowest line -0.096 V, both ff_cold) and drawn (0.682 V and
       -0.086 V, CI run). The drivers are unchanged in topology and device count.
     - code_change rows at the four corners; pin table; open item code_change_line_margin; design note "Code
       change: release, hold nodes and pin skew"
   * - G7
     - With en low the V/I drains and the outputs were set by junction leakage alone, and a global 1 Tohm
       shunt in every configuration hid the operating point that failed at ff_cold.
     - moderate
     - Holds in the bias cell, each off while en is high, pull sp, sn, dp, dn, outp and outn to vss and lp and
       ln to vdd while en is low, and the function bench starts from that powered-down state. With en low no
       node then moves by more than 0.2 mV between no shunt and 10 Gohm at ff_cold. The global shunt is gone
       from every configuration and from the model's decks, and every bench converges without it; the power
       bench now runs at every corner.
     - startup and powerdown rows, function rows from a powered-down start; design note "Code change kicks
       the V/I drains", section "Operating point at ff_cold"
   * - G8
     - At 000 to 111 the seven dump lines released together lifted the fold nodes' common mode from 0.40 to
       0.60 V and took the output 158 mV off for 20 ns.
     - moderate
     - A release a slot apart needs a hold per unit pair, which doubles the drivers. Of three changes in
       today's topology, a smaller booster halved the bump but lengthened settling, and a faster starve on
       every line (0.5/3.5 um) brings the release about 10 ns sooner, inside the handover, so the worst
       settling fell from 53.6, 58.9, 63.1 and 43.5 ns to 41.8, 46.8, 55.2 and 31.1 ns (tt, ss_cold, ss_hot,
       ff_cold; drivers' schematic). The drawn drivers' slower slots and larger holds put it back at 43.6 to
       62.6 ns (CI run). The lines still rise together (open item code_change_release). The holds' late
       nodes, kicked to -0.21 V, stay within 38 mV of vss with 2/1 um pull-downs.
     - code_change_settle row; design note "Code change: release, hold nodes and pin skew"
   * - G9
     - A pass finger sat at every diffusion end of the attenuator and beside the gap between the wells.
     - moderate
     - Two dummies at every piece end; in each end half-unit the pass pairs are first and fourth from the end
       and the dump pairs second and third, so a linear end effect cancels between pass and dump. The
       residual (curvature, and the own-dump pair 2.36 um nearer the end) is the same on dp and dn. The kit's
       hv PMOS card has no stress or well-proximity terms, so no bench shows it.
     - README's drawn-core section; design note "Attenuator diffusion ends and gate lines"
   * - G10
     - The attenuator's gate lines stopped at their outermost bridge: 19.7 to 156.6 um, 40.2 to 81.3 fF, and
       within one unit 81.3 against 65.3 fF.
     - moderate
     - Every line runs the same 166 um out to the cell's left edge, where the drivers sit: 91.9 to 96.1 fF,
       pass and dump of a unit within 3 fF.
     - litvane_atten configuration (extraction, LVS, own row); atten_edges
   * - G11
     - The V/I's dn track lay above dp while the attenuator's left end offered dp above dn, so the drain
       routes would cross.
     - serious
     - The V/I at the attenuator's right end, where the array offers dn above dp, and the drivers at its
       left end; the whole macro's floorplan with every pair's route order is drawn by layout/floorplan.py.
     - doc/floorplan.png; design note "Macro floorplan"
   * - G12
     - The trunk table counted the fold nodes' array current (0.99 mA) as the whole node, while each sink
       draws 1.52 mA, and the load's only vdd pin was on a 0.36 um Metal1 ring.
     - moderate
     - The table counts the whole sink current (op bench), the attenuator's dp and dn joins are 0.80 um with
       six vias a level, and the load's vdd pin is on its Metal2 tracks, joined on Metal3.
     - doc/results/trunk_widths.md; litvane_load and litvane_atten configurations
   * - G13
     - Magic lumps a node's whole diffusion on the first shorted dummy, so fp and fn carry 46.8 and 45.3 um2
       of junction against 28.0 drawn.
     - minor
     - The README's pair table gives drawn and extracted junction area per node. The lumps sit on both sides
       of fp and fn alike (about 1 fF apart) or on dummies whose bulk is the node, and move no row: a lump on
       one side alone moves HD2 from -91.9 to -82.3 dBc at ss_hot and no row.
     - README's pair table; design note "Core trunks, the load's supply pin and junction lumps"
   * - P1
     - The documents omitted vdd-level gain and enable pins, the DAC's 0.3 pF limit and tap retraining, and
       reversed ibias's current.
     - moderate
     - Each document states them.
     - README's Ports and model; datasheet's opening, Pins and bias, PAM-5
