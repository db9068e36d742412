.. ---------------------------------------------------------------------------
.. design_review.rst  Findings against the plan and their cover
.. ---------------------------------------------------------------------------

=============================
spread-tamer design review
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it
and were given only the specification and the plan. They worked concrete cases
by hand from the kit's model parameters and simulated nothing. Each finding
below was checked against the plan and the kit, and the plan carries its fix.
No limit of the specification was eased. The last column names the run or
test that covers the case, or says plainly that its cover is still to come.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - R3 bleeds V_B/R3 from Q2, which gives the loop a second crossing of
       V_A − V_B at 66 nA (tt), 78 nA (ss, −40 °C) and 104 nA (ff, −40 °C).
       Below it the loop falls to zero current. A start-up that lets go once
       any current flows releases inside that basin.
     - serious
     - st_startup holds its pull until a copy of the unit current
       overcomes a fixed sink, above the second crossing at every corner
       (159, 156 and 130 nA at tt, ss and ff, case E1), and pulls again
       below it.
     - Row bias_startup (startup bench, from a supply ramp and from a forced
       50 nA, every corner) and the loop-break sweep (``make loop-break``,
       recorded in the design notes).
   * - R2
     - Top plates sampled on a fixed reference and integrated onto a virtual
       ground at V_OS add C_S·V_OS per unit in every cycle. After the 30 °C
       trim, 1 mV of OTA offset leaves −1.2 °C at −40 °C and +1.9 °C at
       125 °C.
     - serious
     - Correlated double sampling. The OTA is in unity gain in PHI1, the top
       plates sit on the summing nodes in both phases, and the residual must
       stay at or below 20 µV.
     - Zero-input integration with mismatch samples (``make cds-offset``,
       recorded in the design notes), and the error model's term for the
       offset left after CDS, read from each sample's OTA (row accuracy).
   * - R3
     - The kit ties the PNP's xti to its I_S mismatch, so QL/QR mismatch is
       not PTAT and reached 0.55 to 0.60 °C with single units. The
       current-ratio and bias-offset lines were also low, and the sum came to
       1.9 to 2.1 °C.
     - serious
     - Four PNP units each for Q1, Q2, QL and QR in one 4×4 array, PMOS
       source units sized for about 0.15 %, budget restated at 1.35 °C.
     - Row accuracy (model, 20 samples at tt, ss and ff and at 1.60 and
       1.98 V), whose model reads each unit's I_S and xti and the measured
       current ratios. Worst −0.767 °C. The QL/QR term and the core
       current ratios are the largest sources (``make model-budget``).
   * - R4
     - With the trim inputs driven by the bench and TRIM_EN low, the trim
       unit, its steering and the carry timing are never simulated. A carry
       registered a cycle late loses about half the carries.
     - serious
     - The controller runs in the conversion transient through d_cosim, and
       one corner uses a non-zero trim word.
     - The conversion rows, whose transient runs st_controller through
       d_cosim, with the trim word +100 at ff (177 counts against the
       model's 177), and the controller bench, which catches the planted
       late carry (trim_carry_late).
   * - R5
     - A model run that searches its own 30 °C trim at each supply trims the
       supply error away.
     - moderate
     - The trim is found once at 30 °C and 1.80 V and applied at every
       supply.
     - Row accuracy. Each run searches the word at 1.80 V and prints it, and
       the error at 1.60 and 1.98 V comes from that word.
   * - R6
     - A trim read from a 2048-cycle count can sit eight trim steps off.
     - moderate
     - The trim reading uses an 8191-cycle conversion.
     - Row accuracy, and ``make model-long``, which records the trim's own
       error at 0.024 °C at most.
   * - R7
     - By the plan's own upper bounds the runs with planted faults filled
       30 minutes on 8 cores before the build and the flow.
     - moderate
     - The conversion starts from an operating point with INT_RST asserted,
       and faults aim at short benches.
     - CI's own duration, and the transient's CPU time in the README.
   * - R8
     - At the high-R corner the unit current at −40 °C is 0.34 µA, and an
       OTA sized for 25 µS at tt settles in 5.1 µs, longer than PHI2.
     - moderate
     - g_m of at least 25 µS at ss, −40 °C with high R and C.
     - Rows conversion (ss) and integrator_margin. The ota_loop bench also
       prints the settling 4 µs into PHI2, which is 119 ppm at ss against
       the 1e-4 of the budget because VEL and VER recover slowly. That
       miss is listed in signoff/pending.
   * - R9
     - A PTAT reference of fixed size turns the sheet spread of res_high_po
       into about ±1 mV of V_BE difference at the ends.
     - moderate
     - The reference current equals QL's own collector current at 30 °C,
       scaled by T/303.15 K, and the 30 °C difference is removed.
     - Row vbe_ptat (tt, ss, ff).
   * - R10
     - Without a clear input, the comparator's first decision after a reset
       rests on its offset and the count can differ from the model's by one.
     - moderate
     - st_comparator has a CLR input driven by INT_RST.
     - Rows conversion_typical and conversion.
   * - S1
     - A full-scale trim word moves the 256-cycle count by only about 2.2
       counts. A trim unit wired backwards, or one that never switches,
       passes the ±2-count conversion rows, and the accuracy row applies the
       trim inside the model.
     - serious
     - Three short transients measure the integrator step of a bs = 1 cycle
       with the trim unit off, positive and negative. Each change must
       match ±C_S·ΔV_BE within 20 % in size and with its sign.
     - Rows trim_step_plus and trim_step_minus of the project's own
       configuration (conversion bench, every corner).
   * - S2
     - The rows integrator_margin and cmfb_margin hold in both phases, but a
       bench built on the integration network alone never sees the PHI1
       unity-gain loop, whose feedback factor is near 1.
     - moderate
     - ota_loop simulates the PHI1 and PHI2 networks through the real
       switches and prints each margin, so the lower one is judged.
     - Rows integrator_margin and cmfb_margin (ota_loop bench).

2. Review of the first circuit
==============================

The first transistor-level sensor was read as netlists, benches and
waveforms, and its CI run was repeated from a clean clone. The cases found
there are listed in the following table in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - st_frontend.sch was written by a script, so the reference of the
       front-end's LVS was not a drawn schematic, and its planted fault
       patched the script.
     - moderate
     - A schematic drawn in xschem with vector instances and the reason for
       each size. The script is gone, and the fault patches the schematic
       and the layout script.
     - LVS of the drawn front-end (signoff/st_frontend.toml, 81 devices and
       7 ports), its planted fault core_unit_on_vel, and the fault
       q2_base_bypass on row vbe_ptat.
   * - C2
     - The INT switch leaves a charge that follows the integrator state, so
       the held state grew by 791 ppm a cycle at tt. By the charge-balance
       model, 1000 ppm a cycle moves the 2048-cycle count by up to 0.41
       count at 125 °C.
     - moderate
     - A 0.5 µm dummy switch on each C_INT plate, closed by INTB once INT
       has opened, and reset switches of L = 0.5 µm against leakage at ff.
       The charge-balance model takes the remaining gain as a parameter.
     - Row integrator_state_gain of the project's own configuration
       (integrator_cycles bench, ±1000 ppm, every corner).
   * - C3
     - The 257-cycle conversion ran at reltol = 1e-3 against 1e-4 in every
       other bench, and its count had never been compared with a tighter
       run.
     - moderate
     - At reltol = 1e-3 the crossed corners at −40 °C gave counts 2 to 8
       above the model's, from single time steps that lost charge. The
       bench now runs at 1e-4, and its trim-step transients at 1e-5, at
       about twice the time.
     - Rows conversion_typical, conversion and conversion_mismatch at
       1e-4, and ``make tolerance``, which records the count at tt at both
       tolerances in doc/records.
   * - C4
     - A bs = 1 cycle takes C_S·V_BE from VEL, which has little capacitance
       of its own, and the summing nodes fall in the gap between the
       phases. VEL fell from 0.625 to 0.32 V at tt and QL turned off.
     - moderate
     - Two 250 fF units on each of VEL and VER. Most of the dip is the
       V_BE sample itself, which a larger reservoir would trade for slower
       settling.
     - The integrator_cycles bench, which prints the dips of VEL and VER and
       their error 4 µs into each phase at every corner.
   * - C5
     - The README gave the supply current at tt alone, and ``make convert``
       ran at tt only and printed nothing for minutes.
     - minor
     - The results table gives every corner's supply current.
       ``make convert`` takes CORNER, TEMP and VDD and prints the bench's
       progress.
     - The README's results table and the command itself.
   * - C6
     - The INN-side input devices of st_bias_amp were PMOS named MN1 to
       MN4, next to the NMOS loads.
     - minor
     - Devices are named by side and type (MPIN_P, MPIN_N, MNLOAD_P,
       MNLOAD_N and so on).
     - The netlist, device for device the same.

3. Review of the specified sensor
=================================

The sensor that met the specification was read as netlists, benches,
records and the drawn front-end, and its CI run was repeated from a clean
clone with an empty HOME. The cases found there are listed in the following
table in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff, 125 °C, VEL ended PHI1 and PHI2 69 and 83 µV below its
       operating point in the conversion, and up to 111 µV below with high
       R and C, while VER stayed within 1 µV. VEL is the V_BE sample and
       the low side of the sixteen ΔV_BE samples, so the transistors read
       +0.31 °C above the model at 125 °C, where the 30 °C trim cannot
       remove it. The design notes called it harmless.
     - serious
     - The open V_BE switches on VEL leaked about 1.4 nA each towards their
       bottom plates on VSS. Each is now two lvt devices in series whose
       middle node is held high while open, and the switches to VSS are
       nfet_01v8 of 1/0.5 µm. VEL's end-of-phase error at ff fell from
       −131 / −142 µV to −19 / −29 µV against an unloaded front-end, and
       what remains is junction leakage, which the model now carries as
       the network's load on VEL and VER at each temperature. The note is
       corrected.
     - Row conversion_fine at ff (+0.062 °C in the run of the present
       circuit, +0.308 °C before), the VEL and VER end-of-phase figures of
       the integrator_cycles bench, and the network-load line of
       ``make model-budget``.
   * - D2
     - The model took the current ratios and the bias op-amp's offset at
       30 °C and used them at every temperature. Its check against the
       transistors reached 0.0385 mV of ΔV_BE at ss, about 0.17 °C at
       −40 °C, and no row held it.
     - moderate
     - The model deck solves an operating point at eight temperatures from
       −40 to 125 °C and the model interpolates every emitter current and
       the offset between them. The check is printed in °C.
     - Row model_check of the project's own (±0.1 °C on the accuracy row's
       120 runs, worst −0.017 °C in ``make model-sources``).
   * - D3
     - The model carried the OTA offset left after CDS as offset/(1 + A),
       under 0.7 µV, while ten transistor samples of ``make cds-offset``
       left 1.1 to 14.2 µV.
     - moderate
     - A transient per sample does not fit the model's 15 s, so every
       sample carries the transistors' largest figure with its sign,
       −14.2 µV a cycle. The residue is therefore not each sample's own.
     - The OTA-offset line of ``make model-budget`` (+0.05 °C) and row
       accuracy.
   * - D4
     - The datasheet ranked the error sources from an analysis with no make
       target and no record.
     - moderate
     - ``make model-budget`` re-evaluates the accuracy row's 120 runs with
       one source at a time and records each source's worst and 3σ error
       after trim at each corner. QL/QR I_S and xti mismatch and the core
       current ratios lead, at about the same size.
     - doc/records/model_budget.txt and its table in the datasheet.
   * - D5
     - The datasheet said that core_unit_on_vel draws a core PNP unit on
       VEL, and that the trim search takes eight conversions.
     - minor
     - The fault is described as one of QR's PMOS source rows wired to VEL,
       and the trim procedure counts the six neighbouring words that the
       search compares, fourteen conversions in all.
     - The datasheet's texts.
   * - D6
     - The conversion rows held the 256-cycle count within ±2 counts of the
       model, about ±4.8 °C, while the main figure is −0.715 °C. No run
       compared transistors and model at the resolution of that figure,
       which is how D1 went unseen.
     - serious
     - The conversion bench reads the charge held on C_INT at the end of
       each PHI2 and turns the residue after the last cycle, scaled by the
       bench's own steps and with the trim carries accounted for, into a
       fine reading. It prints it beside the model's unquantized reading
       for the same VEL, VER, trim word and reset.
     - Rows conversion_fine (±0.15 °C at tt, ss and ff) and
       conversion_fine_mismatch (the five samples, at ss since case E5) of
       the project's own.
   * - D7
     - With mismatch at ss the model deck's temperature sweep lost its
       operating point in three of 120 runs (samples 22, 29 and 39), took a
       transient operating point with the bias loop away from balance, and
       the check printed V_BE up to 75 mV off without failing.
     - moderate
     - Every operating point of the deck starts from nodesets near the
       loop's state, with gmin and source stepping where direct Newton
       fails, and a run fails on a transient operating point, an iteration
       limit, V_A − V_B beyond 5 mV or a unit current below 0.2 µA.
     - Row model_check, and ``make model-check-ss``, whose 80 runs at ss
       (40 samples, both supplies) all converged, samples 22, 29 and 39
       included.

4. Review of the fine check
===========================

The sensor with the fine check, the split V_BE switches and the narrow
start-up sense was read as netlists, benches, records and waveforms, and its
CI run was repeated from a clean clone with an empty HOME. The cases found
there are listed in the following table in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The start-up's sense resistor RS was 16 segments of res_high_po_0p35
       of L = 900 µm, 14.4 mm of poly. The documents gave 14.4 MΩ, the
       continuous model that the benches simulate gives 14.3 MΩ at tt and
       the kit's fixed-width model 16.0 MΩ. At the front-end's stripe pitch
       it would take about 12,000 µm², half of the drawn front-end, and it
       was neither drawn nor counted in the area.
     - serious
     - The sense copy (four pfet_01v8_lvt of 1.1/20 µm) now works against
       a sink of 60 nfet_01v8 of 0.42/15 µm in series with their gates on
       VDD, as a current comparator. The release lies at 159, 156 and 130 nA of unit
       current at tt, ss and ff, between the bias loop's low crossing and
       its operating point, and the start-up draws 64, 51 and 67 nA there. Its
       devices take 483 µm² of gate area, about 2,000 µm² as an estimate
       of the layout.
     - Row bias_startup (126.8 µs at ss in the CI runs of revisions 12a993e and f550bcb, 168.1 µs at the slowest crossed corner), ``make loop-break`` and
       ``make crossings`` (release against the low crossing at every
       crossed corner).
   * - E2
     - The fine rows compared the transistors with the ideal charge
       balance (α = 16, no finite gain, residue or state gain), so they
       held the modelled and the unmodelled terms together. The documents
       gave four different worst errors of the model.
     - serious
     - The conversion bench runs a short deck that instantiates st_sensor
       exactly as the transient does, so it draws the same mismatch sample,
       and reads the sample's capacitors, OTA gain and offset and CDS
       residue. It fails unless that deck's VEL and VER equal the
       transient's within 1 µV. The error model's unquantized reading is
       the row's reference, with the ideal balance printed beside it. The
       documents give one worst figure, −0.767 °C (``make model-sources``, ss, 1.60 V, sample 6), −0.794 °C with the extracted modulator and its 21.1 µV of residue.
     - Rows conversion_fine and conversion_fine_mismatch.
   * - E3
     - The model carried −14.2 µV of CDS residue in every sample from a
       record of magnitudes made before the V_BE switch split. ``convert``
       added it in every cycle and ``ideal_mu`` in the bs = 0 charge only,
       0.04 to 0.07 °C apart before trim.
     - serious
     - The cds_offset bench prints the drift with its sign (−8.3 to
       +12.8 µV over ten samples at tt). The residue follows no law of the
       OTA offset, so every sample carries 12.8 µV with the sign that makes
       its own error worse. The plates stay on the summing nodes in both
       phases, so the residue enters every cycle, and ``convert``,
       ``ideal_mu``, the budget and the check use that one law.
     - ``make cds-offset``, row model_check and the CDS line of
       ``make model-budget``.
   * - E4
     - model_check was taken only at the eight temperatures of the deck's
       sweep, where the interpolated profiles equal the sweep's own values.
     - moderate
     - The model deck runs a second sweep at seven temperatures between
       the fit points, and the check is the worse of the two sweeps.
     - Row model_check (−0.015 to +0.015 °C between the fit points).
   * - E5
     - The fine check under mismatch ran at tt alone, while a new draw at
       ss, −40 °C, 1.60 V read +0.132 °C from the ideal balance.
     - serious
     - The transient's work was not halved (E6), so the five samples run
       at ss in place of tt. The fine rows compare with the error model fed
       with that sample's own CDS residue, read from a six-cycle transient
       of the same sample.
     - Rows conversion_mismatch and conversion_fine_mismatch at ss (every
       count equal to the model's, fine readings −0.046 to +0.023 °C in the
       CI run of revision 12a993e, and −0.080 to −0.060 °C with the
       modulator extracted in the CI run of revision f550bcb).
   * - E6
     - The README claimed a SIGNOFF PASS for a revision whose full CI had
       not run, and CI's cost was given in minutes of one machine, which
       differ three to four times between machines.
     - moderate
     - The transient's cost is stated in accepted and rejected time points
       and Newton iterations, and each claim of a sign-off names the
       revision of the run that made it. The comparator's SR latch now
       takes SET and RESET only while STROBE is high, through NAND gates
       into a NAND latch with firmer hold devices. At trtol 70 with a 1 µs
       step limit that halves the work (55789 points and 293964 iterations
       at tt), but the latch still settled into its other state inside one
       step at ss in a CI run, so the transient stays at trtol 7 and
       100 ns (130693 points, 638284 iterations at tt, and 120268 and
       538034 with the modulator extracted in the CI run of revision
       f550bcb) and the halving is not reached.
     - doc/records/conversion_time.txt (``make conversion-time``), the
       README's results, which name their run, and conversion_time on the
       pending list with its attempts.
