Design review
=============

The plan was reviewed before design work by readers who had only the
specification, its locked rows and the architecture. They worked concrete
cases through it by hand and reported each fault with its failing case. A
second reading of the plan and the specification added three cases (R1 to
R3). Each row below gives the fault, its severity, what we changed and the
test or run that covers it. "Exists" says whether that run is in the
project now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - 1
     - In a frozen LO phase no switch turns on. C_g is open at DC, so every
       gate sits at its bias pin whatever the LO pins hold, and the on level
       must also carry the C_g divider.
     - high
     - The core and nf benches drive each gate-bias pin to the on or off
       level that the same bench measures on that gate in a short switching
       transient.
     - core bench (rdeg_over_ron, von_v, voff_v), nf bench (gate_on_v,
       gate_off_v), set beside the gate levels of the rx transient
       (rx gate_on_v, gate_off_v) in the README
     - yes
   * - 2
     - Frozen ``.noise`` cannot see R_mix. C_ac is open at the IF, so the TIA
       sees C_c alone and its noise gain reads near 1 to 2 instead of near 8.
     - high
     - RF-side sources enter as ratios to the source resistor in each frozen
       phase, folded over LO harmonics 1, 3, 5 and 7. The TIA enters through
       its own ``.noise`` with R_mix from a switching run of the same bench as
       a noiseless stand-in across its inputs. The uncorrected figure is
       printed beside the estimate.
     - nf bench (nf_dsb_db, nf_frozen_db, rmix_8mhz_ohm)
     - yes
   * - 3
     - The cross-coupled stage gives about 13 mS, not 17 mS, because the gate
       divides between C_cp and C_gs and C_gd is Miller-multiplied.
     - high
     - C_cp raised to 1.5 pF (A near 0.91), device widened to 84 um so that
       gm/ID is near 13 at 0.7 mA per side.
     - gm bench (gm_ms, a, k), conv_gain at every corner
     - yes
   * - 4
     - At gm/ID 18 the common-gate pair alone intercepts near -4.4 dBm.
     - medium
     - Pair biased near gm/ID 13, 0.7 mA per side, R_L 700 ohm.
     - iip3 bench, gm_two_tone bench
     - yes
   * - 5
     - The noise budget was about 1.8 dB optimistic (C_p1 near 135 fF, R_mix
       near 1.1 kohm).
     - medium
     - Budget rebuilt in the architecture. The TIA input pair is 7.4 mS each at
       tt, large for flicker noise at the IF.
     - nf bench at every corner
     - yes
   * - 6
     - The model's current divider left out the shunt that a 25% mixer
       presents at LO harmonics.
     - medium
     - The model will take k from a short gm_cccg and core transient.
     - model_gain
     - no (model pending)
   * - 7
     - IIP2 draws depend on how a switch is netlisted, since the kit draws
       mismatch once per instance.
     - medium
     - Each switch is seven 2 um unit instances, as the layout will draw it.
     - model_iip2, recorded sigma of R_on on schematic and extracted core
     - no (model and layout pending)
   * - 8
     - The planned runs did not fit 30 minutes on 8 cores.
     - medium
     - Faults aim at the short core and startup benches. Slow nodes are preset.
       Every bench's CPU time is recorded in the README.
     - CI wall time, per-bench CPU table
     - yes
   * - 9
     - The switch threshold tracks vcm, so with vg = vcm the overdrive at
       ss_cold is near 0.12 V and R_on approaches R_deg.
     - high
     - vgb sits near vcm + 0.15 V from a bias_tree tap. The switch is sized
       at ss_cold with the measured divider.
     - core bench (rdeg_over_ron at every corner)
     - yes (crossings pending)
   * - 10
     - The TIA input common mode follows its output through R_TIA, and the
       input pair's common-mode transconductance makes that a positive loop.
     - medium
     - The common-mode feedback's loop gain exceeds it at ss_cold. The loop
       bench breaks the common-mode loop at the outputs, so the R_TIA path
       stays inside.
     - loop bench (cm_pm_deg), rx bench (ocm_err_mv), startup bench
     - yes
   * - R1
     - With vdd up and ibias still off, both TIAs can latch with their outputs
       at ground, and no bench starts from there.
     - high
     - A weak pull-up and a detector on the sensed output common mode turn on
       two small pull-downs on the first-stage outputs while the outputs sit
       far below vcm. They carry under 1 nA in normal operation.
     - startup bench, with a second start from the latched state, held by the
       project's row tia_startup at every corner; planted fault
       ``tia_startup_pullup``
     - yes
   * - R2
     - One gate-bias pin per LO phase moves the two switches of that phase
       together, so it cannot trim the IM2 from (S1 - S2) + (S4 - S3).
     - medium
     - Each of the eight switches has its own C_g, R_g and bias pin
       (vg0p to vg270n), all tied to vgb in use.
     - a trim run of the later calibration
     - no (calibration is a later step)
   * - R3
     - The noise figure was judged at 8 MHz, but the signal sits at 2 MHz,
       where the TIA's flicker noise is higher.
     - medium
     - The nf bench evaluates R_mix, the conversion and the TIA noise at 2 MHz
       and at 8 MHz and reports the worse.
     - nf bench (nf_2mhz_db, nf_8mhz_db)
     - yes

Review of the first circuit
---------------------------

The first circuit was read again against its own bench results. Each case
below got the run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - C1
     - The out-of-band IIP3 came from one tone level with IM3 at -69 dBc,
       close to what reltol resolves, so a numerical floor could pass for
       IM3.
     - medium
     - The two tones run at -24 and -30 dBm and a run with the tones off
       gives the floor. The post-processing fails the bench unless the IM3
       slope lies within 2.5 to 3.5 and IM3 stands at least 20 dB above the
       floor. The tone-off run is exactly balanced, so the floor also takes
       the empty 16 and 24 MHz bins of the two-tone runs. The levels were
       -30 and -36 dBm at first; on the extracted core a part on the image
       side near -101 to -110 dBV turned the slope at -36 dBm, so they moved
       6 dB up.
     - iip3 bench (im3_slope, im3_margin_db), at tt
     - yes
   * - C2
     - The loop bench loaded the TIAs with a stand-in (3 pF, and 1.1 kohm
       with 2 pF per side), not the core they see in use.
     - medium
     - The TIAs are loaded by the whole receiver in each of the four frozen
       LO phases, at gate levels from a short switching run in the same
       bench. The judged margins are the worst over phases, I and Q.
     - loop bench (dm_pm_deg, cm_pm_deg) at every corner
     - yes
   * - C3
     - Nothing checked the voltage across a device, and the switch gate
       reached 1.65 V above ground at ff_cold.
     - medium
     - The rx bench prints the largest gate-to-source and gate-to-drain
       voltage of the eight switches over its window, held by a project row
       to 1.32 V (below the sg13_lv rating of 1.65 V in the SG13G2 process
       specification, sections 2.1 and 2.2). The same figure for the last LO
       inverters is printed beside it and is not a row.
     - project row switch_voltage at every corner; rx lo_inv_vg_max_v
     - yes
   * - C4
     - vcm and the output common mode still moved by about 14 mV through the
       rx window. When the LO starts, the eight C_g discharge through R_g
       into vgb, which shares the bias chain with vcm (time constant near
       46 ns).
     - low
     - The rx and iip3 benches preset vgb, vcm and each gate node at its
       switching level, taken from a short run in the same deck.
     - rx vcm_drift_mv and ocm_drift_mv
     - yes
   * - C5
     - The passband to 10 MHz was not measured on transistors.
     - medium
     - A fourth tone at 2.444 GHz gives a 12 MHz point beside 8, 32 and
       48 MHz. It adds no product at 8 MHz.
     - rx gain_12mhz_db, gain_32mhz_db, gain_48mhz_db
     - yes
   * - C6
     - The gate pulses were 111 to 119 ps wide at mid-swing against a
       quarter period of 103 ps, so adjacent phases conducted together.
     - high
     - One driver inverter ahead of a stronger last inverter, so the pulse
       crosses two stages instead of four and the 25 ps LO edges set its
       width. The core bench measures the gap where a switch conducts.
     - core bench phase_gap_ps at every corner
     - yes
   * - C7
     - The share k of drain current reaching the IF fell from 0.52 at tt to
       0.38 at ss on the schematic core, and further on the drawn core.
     - high
     - The switches conducted for only 19% of the period at ss, since vgb sat a fixed 0.15 V above vcm while the switch threshold rises at ss, and on the drawn core the deg nodes carried 37 to 43 fF of wiring behind R_deg. The deg wiring was redrawn, vgb raised to 0.2 V above vcm and R_TIA to 5.6 kohm.
     - model_if k (the model's, from its block runs), conv_gain and
       model_gain at every corner
     - yes
   * - C8
     - The frozen ``.noise`` read each RF-side source as a voltage across the
       IF nodes, where C_c sets the transfer at the LO harmonics, so every
       harmonic term came out n^2 too small beside its folding weight. At tt
       the source's density at 3 f_LO over f_LO read 0.026 against 0.228 as
       current, and the estimate read 8.97 dB.
     - medium
     - The frozen decks read the current into the TIAs through 0 V probes and
       noiseless current-controlled sources, run the odd harmonics to 15 and
       add the tail. The estimate at tt is now 9.48 dB, 10.43 dB at ss_hot and
       9.63 dB at ss_cold and 8.80 dB at ff_cold (nf runs of 2026-12-23,
       extracted core), so the
       stretch row at tt is missed. A transient with seeded
       pseudo-noise at tt puts the RF source within 0.03 dB of the
       estimate and R_deg 0.27 dB below it up to 7 f_LO (0.67 dB above
       the estimate before the change).
     - nf bench (nf_dsb_db, share_tail_2mhz) at every corner; ``make
       nf-check`` at tt, outside CI
     - yes
   * - C9
     - The reference paper's expressions for R_mix (Section III, equation 3)
       and the gain (Section IV.B, equation 5) read 0.4 to 0.55 of the R_mix
       and 8 to 10 dB above the gain that the transistors give, so a model
       built on them cannot meet the model_gain row.
     - high
     - megrim/model.py solves each RF side of the core as a periodically
       switched linear network, exactly over 400 steps of the LO period, with
       the stage as a two-port and the switch conductance following its own
       gate waveform. It reads 0.13 to 0.42 dB above the transistors at 8 MHz
       (model_gain runs at the four corners, 2026-12-23, extracted core).
     - model_gain (gain_error_db) and model_if (passband_drop_db) at every
       corner
     - yes
   * - C10
     - The model's IIP2 is not confirmed by the transistors. With switch
       0p's gate-bias pin 200 mV above vgb, the transistors give +30.2 dBm
       (I) with tones at -30 dBm and +21.5 dBm at -40 dBm, against +36.0 dBm
       from the model, and the 8 MHz product rises by only 1.1 dB per dB.
     - high
     - Those figures were the simulator's own product and in-band tones
       (row V1). The converged check agrees on I within 2.5 dB; Q reads
       5 dB high in the model, from the TIAs' own second order, and the
       item stays on the pending list. The iip2 row is held on the model's
       figure, as the specification sets it.
     - ``make iip2-check`` at tt, outside CI
     - yes


Review of the model landing
---------------------------

The design with its behavioural model was read again with review runs of
IIP2 on the transistors. Each case below names the run that covers it, or
says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
     - Exists
   * - V1
     - The IIP2 check put its tones 4 and 12 MHz from the LO, in the
       passband, so each tone swung the TIA outputs by 0.24 to 0.8 V, and
       its 8 MHz product rose only 1.1 to 1.3 dB per dB. At reltol=1e-4 an
       unbalanced two-tone run also makes a difference-frequency product of
       its own, about 60 dB under the tone outputs.
     - high
     - The check puts its tones at f_LO + 40 and + 48 MHz, outside the
       passband, runs three levels 6 dB apart with a floor run and the
       no-imbalance runs beside every imbalance, reads a 300 to 550 ns
       window in two halves, and runs with a 1 ps step limit, repeated at
       reltol=1e-5, since the step control made the spurious product. It
       refuses a slope outside 1.8 to 2.2, a product within 15 dB of the
       floor, an unconverged or unsettled run, and prints a bound near the
       no-imbalance product. With switch 0p's pin raised the products rise
       at 2.00 dB per dB and move 0.02 dB one step tighter. The model
       closes its IF nodes through the TIA's input impedance; I agreed
       within 2.6 dB, Q read 5 dB high, and a run with ideal TIAs placed
       that gap in the TIAs' own second order. The model now has a tia
       term from a TIA block run. On the changed circuit the whole check
       ran (2026-12-24): the gate-bias cases read 2.3 (I) and 3.3 dB (Q)
       under the model at +200 mV and about 4 dB under it at +50 mV; the
       lo90 and RF-drive cases give bounds on I, which the model meets,
       and are refused on Q. The circuit's own no-imbalance product on I
       falls under the floor with the schematic core, so it comes from the
       drawn core's capacitance, which the model lacks. Six draws of
       ``make iip2-draws`` ran after the iip3 deck gained a start for the
       TIA nodes: worst +44.5 dBm, median +50.4 dBm, about 10 dB under the
       model's. The item stays on the pending list
       (doc/notes/iip2-check-model-gap.md).
     - ``make iip2-check`` and ``make iip2-draws`` at tt, outside CI;
       tests/test_iip2_check.py and tests/test_iip2_draws.py
     - yes
   * - V2
     - In-band blockers reach the TIA. A -20 dBm tone 40 MHz from the LO
       gives 0.33 V at the TIA outputs, and the 8 MHz product of two such
       tones gives +37 dBm of IIP2 on the balanced circuit.
     - high
     - C_TIA went from 1.0 to 2.2 pF (feedback pole near 13 MHz at tt) and
       a 2.4 pF MIM capacitor C_in sits across each TIA's inputs. The
       blocker bench runs a reference and a blocked transient at ff_cold
       and ss_cold: the product reads -98.7 and -91.7 dBm against -90 dBm,
       and the desense 0.31 and 0.34 dB against 1 dB (extracted core,
       2026-12-24). The ss_cold product comes from the drawn core's own
       differences between its I switches and leaves 1.7 dB.
     - blocker bench (blocker_im2, blocker_desense) in CI;
       ``make blocker-check`` at tt outside CI
     - yes
   * - V3
     - ``.ci/run`` and the Makefile installed Python packages into the first
       python3 on PATH. A distribution's own Python is externally managed
       (PEP 668), so pip refuses and CI stops before any test.
     - high
     - The packages go into build/venv (``make deps``), which comes first
       on PATH for every python3 of the project, signoff's command benches
       and posts included. ``.ci/run`` installs the venv module from the
       distribution where it is missing.
     - the clean-clone ``.ci/run`` of 2026-12-24 with only the
       distribution's Python 3.13 on PATH and an empty HOME (SIGNOFF PASS)
     - yes
   * - V4
     - The model's noise factor takes its RF-side shares from the nf bench,
       and its TIA share reads about 20% below the nf bench's (2.99 against
       3.75 at 2 MHz, tt).
     - medium
     - The model now gives its own DSB noise figure from its switched
       network, with every thermal source of the core and stage folded
       through the periodic solution and the TIA's output noise from its
       block deck. On the circuit before the TIA change it read 0.24 to
       0.69 dB below the nf bench (model_if and nf benches at the four
       corners, 2026-12-24), outside the aim of 0.5 dB at tt and ff_cold.
       The likely cause, the core's on-channel capacitance that the model
       leaves out, was not put in.
     - model_if (model_nf_dsb_db, printed) at every corner;
       tests/test_model_noise.py
     - yes
   * - V5
     - The stretch noise figure is missed: the estimate reads 9.48 dB at tt
       against 9 dB.
     - low
     - The TIA's input pair is four times wider (640 um), for lower
       flicker and thermal noise at the IF. With the blocker filter in,
       the estimate reads 8.69 dB at 2 MHz and 8.44 dB at 8 MHz at tt,
       and the row is met (nf bench, 2026-12-24, extracted core;
       doc/notes/nf-stretch-attempts.md).
     - nf bench (nf_dsb_stretch, printed)
     - yes
   * - V6
     - The R_deg sweep stopped at 1.2 kohm, before R_mix levels off.
     - medium
     - The sweep runs on at tt to 10 kohm. R_mix bends between 2 and
       6 kohm and reads 15.2 kohm at 10 kohm, still rising by 0.73 ohm per
       ohm. The nf estimate is refused above 1.2 kohm (its harmonic tail
       exceeds 5% of F - 1), so those points have R_mix and gain only.
     - ``make sweep-rdeg SWEEP="--values 1200,2000,3500,6000,10000
       --corners tt"`` on 2026-12-24, schematic (doc/data/rdeg_sweep.csv)
     - yes
   * - V7
     - The IIP3 figure (IM3 at -61 dBc) came from reltol=1e-4 with no
       tighter run beside it.
     - medium
     - The iip3 bench ran once at reltol=1e-5 at tt on the extracted core:
       +6.57 dBm against +6.60 dBm at reltol=1e-4, so the bench kept
       1e-4. After the TIA's blocker filter the product at -30 dBm moved by
       6 to 9 dB at 1e-5, so the two-tone runs now take reltol=1e-5 and are
       read from 125 ns: +11.43 dBm, slopes 3.06 and 3.30. One step tighter
       (1e-6) moves the intercept's product by 0.26 dB or less, and the
       lower level's Q product by 1.09 dB, just over the 1 dB rule
       (doc/notes/iip3-slope-and-floor.md).
     - iip3 bench in CI; scratch runs at reltol=1e-6 on 2026-12-24,
       outside CI
     - yes
   * - V8
     - The loop bench shorted the TIA output resistors. With them in both
       loops, tia_cm_pm read 43.9 and 44.8 degrees at two crossings.
     - medium
     - Resistors 5 ohm, the bench keeps a copy in each loop.
     - loop bench at corners and crossings
     - yes
