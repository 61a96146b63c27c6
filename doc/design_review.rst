Design review
=============

The plan was reviewed before any design work, from the specification and the
architecture alone. Eight faults came out of that review and three more cases
out of a second reading of the plan. Each row below gives the failing case, how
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
     - C_in reads 1.30 pF at tt (input_zin run), above the planned 0.75 pF
       because of the Miller part of both gates, which only eases the bound.
       The ladder values came from a search over all five corners at once.
     - s11 row at every corner
   * - 3
     - At 4 mA and 0.75 pF the input stage alone was about 6 dB at 10.6 GHz,
       and the amplifier about 6.6 dB at slow_hot.
     - high
     - The pair runs at 6.3 mA with about 85 mS of gm,tot at tt.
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
   * - 9
     - The S21 and S11 rows run the schematic core, so wiring capacitance of
       the drawn core at GATE and X1 could cost gain that no row sees.
     - high
     - Not built yet. The sparam and noise decks must instantiate the core
       netlist extracted in the same CI run at every corner, and fail when it
       is missing.
     - the pending rows extracted_core_in_sparam and core_layout
   * - 10
     - With only a resistor at X1 the first stage's load falls with frequency,
       and gain and noise budgets fail at 10.6 GHz.
     - high
     - Already in the first cut: Lx in series with the load rppd, both in
       stage2 outside the drawn core. With Lx cut to 0.01 nH the sparam and
       noise benches give 1.2 to 1.4 dB less S21 at tt, slow_hot and
       slow_cold, and 5.1 dB in place of 4.5 dB of noise figure at slow_hot.
     - s21 and nf rows at every corner
   * - 11
     - A decoupling MIM at SRCP shorts Lsp at RF and leaves M1p undegenerated,
       so the match is lost.
     - high
     - The decoupling sits at VDD, at the far end of Lsp, and SRCP has no
       capacitor to an AC ground. With a 5 pF MIM at SRCP the sparam bench
       gives S11 of -6.7 dB at tt.
     - planted fault srcp_decoupling, which must fail spec:s11_typical
