Design review
=============

The plan was reviewed before any design work, from the specification and the
architecture alone. Eight faults came out of that review, three more cases
out of a second reading of the plan, and eleven out of the review of the first
cut. Each row below gives the failing case, how
severe it is, the fix that the first cut carries (or the reason for none) and
the test or run that covers it. Figures quoted as results come from the
schematic runs named in the design note.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The input's real part counted M1p's gm although M1p's source sat at
       VDD, so the match fell to about 10 ohm and S11 to about -3.5 dB.
     - high
     - Both sources are degenerated, M1n by Ls to VSS and M1p by Lsp to VDD,
       with the decoupling placed at the far end of Lsp. The real part is
       gm,tot (Ls parallel Lsp) / C_in.
     - s11_typical row, and the input_zin run of the input stage alone in the
       design note
   * - 2
     - A series branch of 0.21 pF cannot reach -8 dB from 3.1 to 10.6 GHz
       through any network (Bode-Fano).
     - high
     - C_in reads 1.89 pF at tt (input_zin run on the extracted core), above
       the planned 0.75 pF because of the Miller part of both gates and the
       core's wiring, which only eases the bound.
       The ladder values came from a search over all five corners at once.
     - s11 row at every corner
   * - 3
     - At 4 mA and 0.75 pF the input stage alone was about 6 dB at 10.6 GHz,
       and the amplifier about 6.6 dB at slow_hot.
     - high
     - The pair runs at 5.9 mA at tt, held near it at every corner by the
       shaped reference.
     - nf row at every corner, and the input_noise run in the design note
   * - 4
     - Gate RCs of 300 ns made enable settling miss 2 us.
     - high
     - Every gate RC is 100 ns or less at tt (30 kohm with 3 pF, 40 kohm with
       2 pF).
     - enable_settle and startup_settle rows at every corner
   * - 5
     - A reference that never starts, or a transient that stops early, gave a
       settling time of 0 us and passed.
     - high
     - The settle decks print settle_us only when the run reached its stop
       time and the final input-stage current exceeds half its 6 mA design
       value.
     - planted fault dead_startup, which must fail spec:startup_settle
   * - 6
     - M2b's Vds is its Vgs less the drop on Rpk and Lpk at any supply, which
       left about 0.1 V at fast_hot, and Lch's drop left M2a short at
       slow_cold.
     - high
     - Rpk is 25 ohm. The stack voltages are printed at every corner and held
       by the project's stack_headroom row, which is still unmet at the slow
       corners (M2a and M1n near 0.3 V against 0.4 V).
     - stack_headroom row, s21 row at fast_hot and slow_cold
   * - 7
     - The mismatch budget left out the 2 nm length draw per instance and the
       reference's sensitivity to pair offset.
     - high
     - M1n is eight instances and its replica five, the reference pair units
       are 81 um2, the PMOS mirrors 24.5 um2 and the reference rppd 63 um2.
     - input_current_sigma row over 30 samples, and the 300-sample make target
       recorded in the design note
   * - 8
     - An NMOS follower at 3 mA gives -5.7 to -6.5 dB into 50 ohm.
     - medium
     - The follower tail runs at about 4.2 mA.
     - s21 row at slow_hot

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The S21 and S11 rows run the schematic core, so wiring capacitance of
       the drawn core at GATE and X1 could cost gain that no row sees.
     - high
     - The core is drawn by layout/core.py, and every bench of the whole
       amplifier simulates the netlist extracted in the same run (capacitance
       only) at every corner. A missing layout fails the run.
     - s21 and s11 rows on the extracted core, and the core's own
       configuration (DRC, LVS, extraction)
   * - S2
     - With only a resistor at X1 the first stage's load falls with frequency,
       and gain and noise budgets fail at 10.6 GHz.
     - high
     - Already in the first cut: Lx in series with the load rppd, both in
       stage2 outside the drawn core. With Lx cut to 0.01 nH the sparam and
       noise benches give 1.2 to 1.4 dB less S21 at tt, slow_hot and
       slow_cold, and 5.1 dB in place of 4.5 dB of noise figure at slow_hot.
     - s21 and nf rows at every corner
   * - S3
     - A decoupling MIM at SRCP shorts Lsp at RF and leaves M1p undegenerated,
       so the match is lost.
     - high
     - The decoupling sits at VDD, at the far end of Lsp, and SRCP has no
       capacitor to an AC ground. With a 5 pF MIM at SRCP, placed at the top
       level since the core is drawn, the sparam bench gives S11 of -5.3 dB
       at tt on the extracted core.
     - planted fault srcp_decoupling, which must fail spec:s11_typical

Review of the first cut
-----------------------

The first cut was reviewed from its netlists and its simulated figures. The
rows below carry the numbering of that review. Figures of the fixes are in the
design note, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 9
     - The constant-gm reference moved the supply current from 8.7 mA
       (slow_cold) to 24.3 mA (fast_hot, 32.1 mW) and the S21 band minimum
       from 13.5 to 21.8 dB.
     - high
     - The reference's PTAT current is shaped by a CTAT branch (a wide diode
       with an rppd across it) that is subtracted at each replica, so the
       input-stage current stays within about 10% of typical at every corner.
     - s21_floor, s21_ceiling and power_corners rows at every corner, with the
       s21 row; ``make crossings`` outside CI, where the project's rows miss
       with ss against bcs passives and ff against wcs (passive_crossings,
       pending after three recorded attempts)
   * - 10
     - S21 fell from 24.3 dB at 4 GHz to 18.6 dB at 10.6 GHz at tt, and the
       group delay ran from 79 to 180 ps.
     - high
     - The ladder, stage 2 and the buffer were retuned over the five corners at
       once, with flatness and group delay in the cost.
     - s21_ripple row at every corner, group_delay stretch row at tt
   * - 11
     - S22 was -5.7 dB at fast_hot, set by the follower's 1/gm and the
       reactance of a 5 pF Cout at 3.1 GHz.
     - medium
     - A 12.7 ohm rppd in series with a 10 pF Cout.
     - s22 row at every corner, mu_factor row
   * - 12
     - Two-tone IIP3 was about -15 dBm at tt with 20 dB of gain at 6.85 GHz.
     - medium
     - The excess gain was traded for flatness and current. IIP3 stays short
       of the -10 dBm stretch target (see the design note).
     - twotone bench on transistors at tt, iip3_transistors stretch row
   * - 13
     - The leaf cells were grids generated from SPICE, not schematics.
     - medium
     - The xschem schematics are the sources, drawn as circuits with vector
       instances for repeated units and netlisted by xschem in the Makefile.
     - the first cut's sparam and bias figures at tt reproduced from the new
       netlists (design note)
   * - 14
     - The series gate coil came out at 0.054 nH, which is a wire.
     - low
     - GATE joins PAD directly, and the ladder is the shunt coil with its MIM
       and the series R-L-C branch of the pair.
     - s11 rows at every corner
   * - 15
     - At the typical current and 1.08 V, M1n and M2a sat within 10 to 20 mV of
       their saturation voltage at slow_cold.
     - high
     - No fix that keeps the gain window. The shaped reference holds the
       current near typical at the slow corners, and the stacks stay short of
       the project's 0.40 V bar, which stays on the pending list.
     - stack_headroom row (out of reach after three recorded attempts) and
       stack_vdsat row at every corner, S21
       at both slow corners
   * - 16
     - The replica mirrors left saturation at slow_cold, so the input current
       was about 10% short and rose with the supply.
     - high
     - The PMOS mirrors run at a lower density, the reference's NMOS side is
       cascoded, and a replica unit whose drain sits on an M1p replica adds
       M1n's drain-voltage dependence back into the shaping branch.
     - input_supply row at every corner
   * - 17
     - Holding S22 at -10 dB through the follower's current alone left about
       130 mV of swing.
     - high
     - The series rppd before Cout sets S22, so the tail current is chosen for
       swing (about 2.6 mA at tt).
     - s22 row at every corner, twotone bench
   * - 18
     - A target on the current spread could not hold the gain window.
     - medium
     - The current spread is no target. The S21 floor, ceiling and ripple are
       the rows.
     - s21_floor, s21_ceiling and s21_ripple rows
   * - 19
     - The bias budget of 0.8 mA could not hold a 2.4 um2 replica.
     - medium
     - The replica is five 2 um fingers. The shaping and the compensation take
       more current than the 1.2 mA budget (see the design note).
     - input_current_sigma row over 30 samples, and the 300-sample run

Review of the corners-closed design
-----------------------------------

The corners-closed design was reviewed from its netlists and runs on the
surroundings that silicon meets. Rows 26, 28 to 36, 41 and 42 of that review
concern headroom, the reference, linearity and the benches, and are later
work. Figures of the fixes are in the design note, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - On the kit's RF card (gate resistance, substrate network and the
       capacitance width of each finger) the band floor at tt fell from
       14.38 to 9.46 dB and the ripple rose to 4.42 dB.
     - high
     - Every signal device is an RF transistor in the schematics and an RF
       PCell in the layout, with its finger width from a sweep of one unit,
       and the ladder, stage 2 and the buffer are retuned on that card.
     - s21, s11 and nf rows at every corner, ``make fingers``, and the cost
       table of the design note (``make costs``)
   * - 21
     - With a 1 nH supply bond wire K fell to -1.54 at 1.16 GHz, where the
       wire resonated with the on-chip decoupling.
     - high
     - Every whole-amplifier bench feeds each supply and ground pin through
       the package model. The decoupling is damped by series rppd, and VDDI
       and VSSI give the input stage pins of its own.
     - k_factor and mu_factor rows with the package, and k_package and
       mu_package over the bond-wire sweep (stability bench)
   * - 22
     - Magic's extraction gave M1p's n-well no capacitance, while 50 to 90 fF
       on SRCP moved S11 at slow_cold by 1.4 to 2.5 dB.
     - medium
     - The project's extracted netlist adds the well junction from the kit's
       area and perimeter figures, and the well was shrunk.
     - s11 row at every corner on the extracted core, and the known-box test
       of the well junction
   * - 23
     - Stage 2 and the buffer carried wire loads 3 to 5 times below those of
       comparable drawn nodes.
     - medium
     - Each undrawn RF node carries at least 40 fF, from the drawn core's
       figures per um of wire and per via stack.
     - s21 rows at every corner, and the wire-load table of the design note
   * - 24
     - About 3 mA per um of DC flows in 2 um Metal2 and Metal3 of the core.
     - medium
     - Not built yet. The nets are to be sized from the process
       specification's current-density table at 125 C.
     - the current_density row of the pending list
   * - 25
     - The design note gave the whole shift from schematic to extracted core
       to the wiring, while most of it came from the devices' pre_layout
       switch.
     - low
     - The cost table takes one surrounding at a time, with a schematic step
       at pre_layout=0 apart from the wiring.
     - the cost table of the design note (``make costs``)
   * - 27
     - The bias drew 2.61 mA of 13.85 mA, about half of it replica feed that
       was sunk again.
     - medium
     - The PTAT less CTAT current is formed once and mirrored to the
       replicas, and the bias bench prints each block's current from a
       probe in its own branch.
     - power and power_corners rows, and the block currents of the bias bench
   * - 37
     - signoff extracts an RF transistor as one device per finger, with too
       little gate resistance and too much Cgg, and LVS can't tell an RF
       device from a plain one.
     - medium (tool)
     - The core is signed off on the project's extracted netlist of one
       device per PCell, and signoff's per-finger netlist is a second bound.
     - the core's sign-off on the project's netlist, ``make perfinger``, and
       the rf_fingers and rf_lvs rows of the pending list
   * - 38
     - With the input returns split, the VSS wire still set K near 1, and
       with 0.5 nH on both grounds K fell below 0.
     - high
     - Lp and Cp return to VSSI with Ls, the gate's coupling plates sit over
       a VSSI shield, a damped tie joins VSS and VSSI, and the retune holds
       K and mu over the bond-wire sweep.
     - k_package and mu_package rows at every corner (stability bench)
   * - 39
     - The RF card adds a fixed gate resistance and 0.48 um of capacitance
       width on every finger, so short fingers cost gain.
     - high
     - Fingers are lengthened, not split, and each width comes from the
       sweep of one unit.
     - ``make fingers`` and the s21 rows at every corner
   * - 40
     - About 12 mA can't hold a 12 dB floor on the RF card with the package
       and the wire loads.
     - high
     - The gain budget at slow_hot sets the currents, and the bias saving
       goes to the signal path. The floor still misses, and the rows that it
       decides stay pending with three recorded attempts.
     - s21, s21_typical, s21_floor and power_corners rows, the gain budget of
       the design note, and the attempt records

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - The datasheet omitted VDDI and VSSI, the bond-wire sweep missed
       K below 1 with 2 nH supplies and 0.4 nH on both grounds, and notes
       claimed every row held at the crossings.
     - medium
     - Pins, package, sweep named, claims withdrawn.
     - passive_crossings row
