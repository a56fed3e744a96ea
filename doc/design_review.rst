Design review
=============

Each row is a fault that was found in the plan, with the case that shows it, its severity, the change
that answers it and the test or run that covers it. Rows 1 to 14 are the findings of the first review of
the architecture and row 15 comes from the second review of the plan. Rows 16 to 18 were found in
simulation of the first layout, and rows 19 to 25 in a review of the built core, switch and benches by a
reviewer who had no part in them, with the requirements and the plan. Rows 26 to 29 were found while
moving the sign-off to the extraction with wiring resistance. Rows 30 to 40 come from a review of
``oroma solve`` by a reviewer who had no part in it, with the requirements, the plan and the code, and
rows 41 to 45 were found while building the solver. Rows 46 to 51 were found while building
``oroma trim`` and ``oroma emit`` and signing off the emitted design, and row 52 when the solve was run
again on the fit to the emitted layout. Rows 53 to 61 come from a review of ``oroma emit``, ``oroma trim``
and ``oroma check-solver`` by a reviewer who had no part in them, with the requirements, the plan and
the code; its cases are in ``oroma/tests/trim_review.test``. Rows 62 to 64 give the findings 15 to 17
of the review of the servo plan as the servo study answers them, and rows 65 to 70 were found while
building the study. Rows 71 to 79 come from a review of ``oroma servo`` and ``oroma check-servo`` by a
reviewer who had no part in them, with the requirements, the plan and the code; its cases are in
``oroma/tests/servo_review.test``. Rows 80, 81, 83, 84, 89 and 90 were found while sizing and drawing the
servo op-amp, and rows 82 and 85 to 88 come from a review of the op-amp by a reviewer who had no part in
it, with the requirements and the plan; its cases are in ``oroma/tests/opamp_review.test``. The figures
of rows 7, 14, 63 and 80 to 88 come from ``make servo`` on commit e79a0f3 (``doc/servo_study.md``). A row
whose part is not built
yet says so and names the build step that will cover it, and its item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Without a capacitor for the Bluetooth match, a 55 um M0 and the off switch path give about 130 fF
       where 332 fF is needed, so the input resonates near 3.7 GHz and S11 at 2.4 GHz is about -0.8 dB.
     - serious
     - CF, a MiM capacitor across gate and source, is part of ``lna_band_switch``.
     - ``sparam_bt`` on the extracted ``lna_top`` at tt, ss and ff in ``signoff run``.
       ``oroma/tests/solve.test``: ``quadratic-bound-past`` fails a split whose CF falls below zero and
       ``quadratic-bound-inside`` passes one just inside.
   * - 2
     - Branch B drains sit about 0.6 V above MA, so DIBL moves gm_A 17 to 34 % at tt.
     - serious
     - MBC cascodes branch B at VCAS, and the tables cover VDS from 0.1 to 1.0 V.
     - The tables of ``tests/cases/gmid`` cover VDS from 0.1 to 1.0 V in 0.1 V steps. The servo is
       not built yet (build step 5).
   * - 3
     - Switching K to set the mode forces K of 7 to 13 and a drifting mode ratio.
     - serious
     - K is fixed near 4 and MODE selects RREF_DECT or RREF_BT.
     - Not yet covered: build step 5.
   * - 4
     - The servo holds gm, so the current rises at ss and 85 C, to about 8 mA for a 55 um M0.
     - serious
     - M0 is sized at ss, 85 C (108 um), and both supply rows are budgeted there.
     - ``supply_dect`` and ``supply_bt`` in ``signoff run`` at tt, ss and ff, at a fixed VG until the
       servo exists.
   * - 5
     - The mismatch budget was set in DECT mode with the single-device AVT.
     - serious
     - ``oroma servo`` makes the budget term by term at the Bluetooth point and in DECT mode, with the
       AVT fit and its length term for each device, and records three attempts in
       ``doc/servo_study.md``.
     - ``make servo`` and ``make check-servo`` in ``.ci/run``: each attempt's predicted sigma of both gm
       rows against its 40 samples within a factor of 1.5. ``oroma/tests/servo.test`` holds one sizing's
       budget to a hand calculation. ``oroma/tests/mismatch.test`` holds the AVT fit to direct 200-pair
       runs.
   * - 6
     - A start-up that pushes current into branch A latches the zero-current state.
     - serious
     - The start-up sinks from the branch B pfet drain and is released by a copy of the branch A current.
     - Not yet covered: build step 5.
   * - 7
     - An op-amp compensated as a follower oscillates inside the servo loop.
     - serious
     - ``oroma servo`` sets the op-amp's gain-bandwidth from the loop's other part (row 80) and runs the
       whole loop in ngspice broken at the op-amp's output, at tt, ss and ff at -40, 27 and 85 C in both
       modes; the sized op-amp keeps at least 68.2 degrees (ff, 85 C, DECT mode), and a sizing under 60
       degrees is rejected or its gain-bandwidth lowered.
     - ``make servo`` (``doc/servo_study.md``, the op-amp); ``oroma/tests/opamp_review.test``:
       ``review-loop-whole`` (a second whole-loop run by injection at VG, within 0.1 degree) and
       ``review-loop-crossings`` (every process, supply and temperature). The loop benches ``loop_dect``
       and ``loop_bt`` wait for lna_servo (build step 5).
   * - 8
     - The servo_finger_cut fault moves gm by only 0.2 to 1.2 %, so it can't fail gm_dect.
     - serious
     - The fault is kept and listed with its shift, and replica_finger_cut is added.
     - Not yet covered: build step 6.
   * - 9
     - The Ls resistance carries the DC current of M0, so M0 runs below N gm_A when MA sits on VSS.
     - serious
     - MA returns to RFSRC by its own wire, as do both reference resistors.
     - MA's source is on RFSRC in ``lna_core`` and its layout. The gm comparison with and without the
       Ls resistance waits for the gm benches (build step 5).
   * - 10
     - The 15 % solver bar is looser than the S11 window of about 10 % detuning.
     - serious
     - ``oroma trim`` centres each S11 minimum within 1 % before emit.
     - ``oroma trim`` centres both minima within 0.3 % on the extracted block at tt
       (``design/lna_trim.tcl``: 1899.6 and 2399.4 MHz). ``oroma/tests/trim.test``:
       ``schematic-converges`` converges from a CX 6 % off. ``oroma check-solver`` lists the untrimmed
       predictions more than 15 % from ngspice.
   * - 11
     - An ngspice port keeps its 50 ohms at DC and pulls RFOUT to about 0.26 V.
     - moderate
     - A 1 nF DC block stands before port 2, and the gm AC short will be 1 nF in series with 0 V.
     - ``tests/rfout_dc.test`` runs the operating point of the sparam, gain and supply benches at tt and
       requires V(RFOUT) to agree within 1 mV. The gm benches join it in build step 5.
   * - 12
     - The operating-point cgg leaves out overlap and fringe, 7.2 fF against 12.1 fF for 10 um.
     - moderate
     - The tables take Cgg from the AC gate current, with the drain and source at AC ground.
     - ``oroma/tests/characterise.test``: ``cgg-second-simulation`` holds the table's Cgg of
       nfet_01v8 (L 0.15 um, W 2.5 um, VGS 0.8 V, VDS 0.5 V) to the gate current of a single device
       at 100 MHz within 1 %, and ``cgg-operating-point-low`` requires the operating-point cgg to lie
       at least 25 % below it.
   * - 13
     - With the servo holding gm, halving the input width moves the gain by only 0.4 to 0.7 dB.
     - moderate
     - input_w_half_gain runs at every corner, and S11 catches the same patch.
     - The faults input_w_half_gain and input_w_half_s11 run in every ``signoff run``. The patch now
       halves the finger count of a unit. On the rc run of commit 487865b input_w_half_s11 is caught
       (s11_dect -8.64 dB at ff), and the gain row is not, even at a fixed VG (17.49, 16.75 and
       17.27 dB at tt, ss and ff), so input_w_half_gain stands in ``signoff/pending`` with its figures.
   * - 14
     - At ss, -40 C and 1.62 V the pfet drain falls to about 0.35 V, below the op-amp input range.
     - moderate
     - The solver checks the op-amp input range and cascode margins at every corner and crossing.
     - The cascode margins at ss, 85 C and 1.62 V are checked by ``oroma solve`` from the tables and a
       transient (``doc/n_study.md``). ``oroma servo`` sweeps the sized op-amp as a follower at tt, ss and ff
       at -40, 27 and 85 C and rejects a sizing whose input range misses the sensed nodes of the core's runs
       there; the common-gate op-amp keeps at least 85 mV (ss, 85 C, low end), ``make servo``,
       ``oroma/tests/opamp.test`` (``judge-range``) and ``oroma/tests/opamp_review.test``
       (``review-range-supplies``). The crossings are not yet covered (build step 8).
   * - 15
     - The noise benches divide by the noise of a 50 ohm source at the corner temperature. At ss and
       85 C that source is 1.235 times too noisy, so a DECT reading of 3.9 dB is really 4.5 dB against
       the 4 dB limit.
     - serious
     - The source resistor of ``noise_dect`` and ``noise_bt`` is noiseless in the run, and
       ``benches/nf.tcl`` adds the noise of 50 ohm at 290 K to the input-referred noise, so
       F = 1 + v_n^2 / (4 k 290 K 50 ohm) at every corner. A resistor's instance temperature was not
       used, because in ngspice 45 with the kit's spinit a resistor given temp=16.85 showed the noise of
       about 317 K in a pad run.
     - ``tests/nf.test``: a matched 3 dB pad reads 3.00 dB at 16.85 C and 3.48 dB at 85 C
       (calculated as 1 + 0.995 x 358.15 / 290), where the old convention would read 3.0 dB.
   * - 16
     - Sign-off extracted capacitance only. With ``parasitics = "rc"`` on ``lna_top`` the first core
       layout read gm_error_pct -8.0 % and nf_max_db 3.69 dB at tt in DECT mode, against 0.02 % and
       3.16 dB with capacitance only, from about 1.7 ohm in the M0 source path and 24 ohm to the gates.
     - serious
     - Every cell is signed off with ``parasitics = "rc"``. The input row of 48 M0 and 16 MA fingers of
       2.25 um, RFSRC sheets on metal 4 and 5 over the whole row and an RFIN pad on metal 4 set the
       extracted gate path of ``lna_top`` at 7.5 ohm (23.2 ohm before) and the source path at 1.25 ohm.
       VG was set again from stepped ``gm_dect`` and ``gm_bt`` runs on the rc netlist and CF centred
       again (``doc/first_sizing.md``). On commit 487865b the rc run read gm_error_pct +0.01 % and
       nf_max_db 3.38 dB at tt in DECT mode, where the capacitance-only netlist of the same layout read
       +6.3 % and 3.07 dB.
     - ``signoff run`` in CI, on the rc netlist.
   * - 17
     - With VCAS at 0.667 VDD, M0 leaves saturation at ss, 85 C and 1.62 V before gm reaches 20 mS, so
       no VG, and so no servo, can hold the DECT target there (17.5 mS at most in VG steps of 0.833, 0.87
       and 0.90 V).
     - serious
     - VCAS is 0.75 VDD.
     - ``gm_dect`` at ss with VG stepped reaches 20 mS at 0.864 V (``doc/first_sizing.md``).
       The crossing runs of the servo (build step 8) will cover it in CI.
   * - 18
     - The first 24 um switch put 38 ohm in series with CX and gave about 18 % of the output noise at ss,
       where the plan expected about 0.2 dB.
     - moderate
     - MSW is 72 um, which took the schematic's NF at tt from 3.22 to 2.93 dB.
     - ``noise_dect`` and ``noise_bt`` in ``signoff run``.
   * - 19
     - The gate resistance of M0 is simulated by nothing: the kit models set rgatemod = 0 and the
       capacitance-only extraction has no resistance under a gate. By the formula Rsh W / (12 L) per
       finger, 24 fingers of 4.5 um fed from both ends give about 5 ohm, and 5 ohm put between Lg and
       RFIN in a copy of the ``noise_dect`` deck raised NF at tt from 3.18 to 3.55 dB.
     - serious
     - M0 is 48 fingers of 2.25 um, 1.26 ohm of poly by the formula, and the sign-off extraction with
       resistance holds the gate poly of every finger (row 27).
     - ``tests/gate_resistance.test`` holds the formula to a hand figure, and ``signoff run`` simulates
       the rc netlist.
   * - 20
     - At ss, 1.62 V and 85 C, with VG set from stepped runs of ``gm_dect`` to hold 20 mS, M0 and M1 leave saturation at the block's
       own P1dB (-15.6 dBm on the schematic: M1 -41 mV and M0 -9 mV at the worst instant), while both
       keep 63 to 136 mV at -20 dBm.
     - moderate
     - VCAS was raised from 0.75 to 0.77 VDD. Which P1dB level the 50 mV rule of the plan means is left
       to the solver, which must print the margin from a transient.
     - ``oroma solve`` takes the P1dB bar of the specification (-20 dBm) and holds its sizing to 50 mV
       with a transient on the schematic (``doc/n_study.md``). The crossing runs of build step 8 are
       not yet covered.
   * - 21
     - The Bluetooth supply budget is thinner than planned. At ss, 85 C and 1.8 V with gm held, the core
       and replica draw 1.378 mA, so branch B and 0.1 mA of op-amp make about 1.82 mA against 2 mA
       (1.93 mA at gm +5 %).
     - moderate
     - ``oroma servo`` must budget from the bench gm, which reads about 8 % below M0's device gm, and
       study N = 4.
     - Not yet covered: build step 5. ``supply_bt`` runs in every ``signoff run``.
   * - 22
     - The bench gm peaks at 22.5 mS at ss and 1.62 V (VG = 0.92 V), 12.5 % above its target, and then
       falls as M1 nears triode. MAC holds the replica's drain, so the servo would not see M0 stop
       tracking N gm_A for VG above about 0.88 V.
     - minor
     - The start-up and crossing benches must cover a VG overshoot.
     - Not yet covered: build steps 5 and 8.
   * - 23
     - Of the switch's off capacitance, 37 fF at tt goes from RFIN to VSS, not across Cgs (148 fF from
       RFIN to RFSRC), which is 11 % of the 332 fF Bluetooth total.
     - minor
     - The solver must model the shunt to ground apart from the gate-source total.
     - ``solve::network`` puts the switch's drain capacitance to VSS apart from its drain-source
       capacitance, and ``solve::centred`` centres both modes with it. The Appendix B quadratic, which
       lumps them, only starts the split. ``oroma/tests/solve.test``: ``centre-hits``.
   * - 24
     - The schematic netlists carry no ad, as, pd or ps, so ``--schematic`` runs have little junction
       capacitance (3.1 fF cdd on the off switch), and first sizing runs on the schematic were optimistic.
     - minor
     - Every MOS instance of ``xschem/lna_core.sch`` and ``xschem/lna_band_switch.sch`` takes ad, as,
       pd and ps from ``oroma/lib/diffusion.tcl`` through ``tcleval()``, and its own ``lvs_format``
       writes them on the netlist line. The formula adds up the diffusion columns of the drawn fingers,
       with the kit generator's rules for MSW, M1 and MAC and the hand-drawn pairs of the input row for
       M0 and MA, and gives the sums that Magic extracts for all five devices. ``xschem/netlist.tcl``
       rejects a netlist with a MOS line that lacks any of them, and ``noisesim::write_netlist``
       recomputes them for a device whose W, nf or L an override changes.
     - ``oroma/tests/junctions.test``: ``m0-sums`` holds the M0 sums to the extracted ones,
       ``msw-cdd`` reads the off MSW at tt and 2.4 GHz at 50.8 fF on the schematic against 52.0 fF on
       the extracted fingers (31.8 fF without the diffusion), ``planted-no-ad`` fails a line without
       ad, and ``override-m0-width`` checks the recomputed copy.
   * - 25
     - Rollett k alone does not show unconditional stability.
     - minor
     - ``sparam_dect`` and ``sparam_bt`` also print delta_max, the largest ``|S11 S22 - S12 S21|``.
     - ``signoff run``: 0.75 and 0.76 at tt, 0.69 and 0.70 at ff, with k at least 5.3.
   * - 26
     - With an even number of diffusion contacts placed exactly symmetric about the middle of a finger,
       Magic's resistance extraction gave each finger about twice the resistance of its contacts, and
       the extracted M0 source path of the 48-finger row read 2.2 ohm.
     - minor
     - Every contact column of the input row sits 10 nm below the middle of its finger, with the same
       number of cuts, which brought the extracted source path to 1.2 ohm. The drawn devices are the
       same. The reason is written beside the contacts in ``layout/lna_core.tcl``.
     - Not covered by a test. Found by a sweep of the contact offset with ``signoff extract``.
   * - 27
     - With ``parasitics = "rc"`` the extraction does hold the gate poly of every M0 finger, tied at
       the middle of the finger, about W / (4 L) squares where the distributed line has W / (12 L).
       The extracted gate path of ``lna_core`` reads 7.4 ohm from RFIN, against 1.26 ohm of poly by
       the distributed formula, so a gate resistor in the input network of the benches counts the poly
       twice.
     - moderate
     - The benches add no gate resistor. ``benches/gate_resistance.tcl`` keeps the distributed value
       for the noise budget. The sign-off gate resistance is the extracted one, which is pessimistic.
     - ``tests/gate_resistance.test`` holds the distributed value to a hand figure. Its case
       ``network``, which required the bench resistor, fails and is listed in ``tests/misses``.
   * - 28
     - The rc netlist of the 48-finger ``lna_top`` holds about 18,000 resistors, 15,700 of them on VSS
       (1,642 in all before), and the transient benches ran about eight times slower: a short
       ``p1db_dect`` hit the 30 minute limit of a run after 8 of 16 steps. ngspice 45 refuses .noise
       under KLU.
     - moderate
     - Every deck but the two noise decks sets ``.options klu``, which reads the same figures, and the
       transient decks are shortened as ``doc/linearity_benches.md`` records.
     - ``signoff run`` in CI, within its time.
   * - 29
     - In Bluetooth mode the two-tone IIP3 falls as the tones spread, by 0.45 dB from fc +- 5 MHz to
       fc +- 25 MHz at tt, because the beat at the spacing stands only 20 dB under the tones at RFOUT.
     - minor
     - ``ip3_bt`` keeps its tones at fc +- 10 MHz with a 100 ns record and a 10 ps step cap, which
       reads 0.28 dB under the fc +- 5 MHz bench on the 48-finger layout. ``ip3_dect`` uses
       fc +- 25 MHz, which read 0.13 dB under it on the first layout.
     - ``doc/linearity_benches.md``, from ``signoff sim`` runs at tt.
   * - 30
     - ``solve::at_corner`` let a corner stored in the design overwrite its argument, so a design taken
       to tt kept the tt resistors, switch and MiM at ss and ff (RD 257 ohm where ss gives 295.5 ohm). The
       solver's own sizing put RFOUT at 0.904 V at ss against 0.784 V in ngspice.
     - serious
     - ``at_corner`` reads each entry of the design by name.
     - ``oroma/tests/solve_review.test``: ``corner-restated``, ``sized-vout-ngspice`` and
       ``sized-headroom-ss``.
   * - 31
     - A candidate whose DC point at ss could not reach its gm (72 um M0 at 1.62 V) stopped the whole
       run.
     - serious
     - Every candidate's noise figure is taken under ``catch`` and a failure becomes its status.
     - ``oroma/tests/solve_review.test``: ``rank-rejects``.
   * - 32
     - The headroom was checked at the gm target while the supply rows use gm 5 % above it. At 21.0 mS
       M1's margin on the committed design fell from 88 to -20 mV.
     - moderate
     - ``bias``, ``finish`` and the final check take the margins at gm 5 % above its target.
     - ``oroma/tests/solve_review.test``: ``headroom-gm-tolerance``.
   * - 33
     - The solver accepted a sizing whose predicted nf_dect broke a 3.0 dB bar, and read the gain bars
       without using them.
     - moderate
     - A candidate whose gain at ss misses either gain bar is rejected. The noise figure is not a
       rejection, because the solver already takes the least it can find; ``doc/n_study.md`` says
       plainly whether it meets the bar.
     - ``oroma/tests/solve_review.test``: ``nf-bar-enforced`` fails and is a listed miss in
       ``tests/misses``.
   * - 34
     - The tables' margins with the swing read above a transient on the committed design at ss (M1 39
       against 0 mV), and the one-tone check could not fail.
     - moderate
     - The solver holds every finalist to 50 mV with a transient of its own sizing on the schematic and
       asks the tables for more headroom until the transient meets it (``solve::settle``).
     - ``oroma/tests/solve_review.test``: ``swing-agrees`` and ``swing-check-fails`` fail and are
       listed misses. The sizing's transient margin stands in ``doc/n_study.md``.
   * - 35
     - The ngspice run of the solver's own sizing was left out of the report and compared with nothing.
     - moderate
     - ``doc/n_study.md`` gives its noise figure and gm beside the model's, against bars of 0.3 dB and
       5 %.
     - ``oroma/tests/solve_review.test``: ``sized-check-reported``.
   * - 36
     - Candidates were ranked at the middle VCAS and RD of the input lists, 3.35 dB where the final
       budget read 3.58 dB.
     - moderate
     - The best five are biased, centred and held to the transient before the pick.
     - ``oroma/tests/solve_review.test``: ``rank-score-holds``.
   * - 37
     - VCAS and RD depended on the order of ``rd_lengths``.
     - moderate
     - The lengths are sorted before the search.
     - ``oroma/tests/solve_review.test``: ``bias-order``.
   * - 38
     - ``solve::centre`` returned a design that had not converged.
     - minor
     - It fails when either resonance is more than 1e-5 from its centre.
     - ``oroma/tests/solve_review.test``: ``centre-unconverged``.
   * - 39
     - A final CF of 10 fF passed, below the 40 fF wiring allowance.
     - minor
     - ``check_split`` fails a CF below the allowance.
     - ``oroma/tests/solve_review.test``: ``cf-allowance``.
   * - 40
     - The DC drop at RFSRC left out the replica's current, 4.16 mV where ngspice gives 5.66 mV.
     - minor
     - The drop counts M0 and MA.
     - ``oroma/tests/solve_review.test``: ``rfsrc-drop``.
   * - 41
     - The tables hold the source on the body, so M1's gate sat 60 to 80 mV low and M0's drain as much
       too high. A 180 um M0 sized at VCAS 0.70 VDD read 3.57 dB in ngspice at ss against 3.25 dB
       predicted.
     - moderate
     - The kit figures hold the rise of VGS with the source above the body at each corner
       (``passives::body_shift``), and the solver raises M1's gate by it.
     - ``oroma/tests/passives.test``: ``body-shift-second-reading``. The DC margins of the committed
       design in ``doc/n_study.md``.
   * - 42
     - VDSAT taken as 2 / (gm/ID) reads 47 to 109 mV above the model's own vdsat (nfet_01v8, tt, L
       0.15 um, VDS 0.5 V, VGS 0.6 to 0.9 V).
     - minor
     - The tables carry the model's vdsat.
     - ``oroma/tests/characterise.test``: ``vdsat-second-simulation``.
   * - 43
     - The tables' drain axis ended at 1.0 V, while M1 sits at 1.06 to 1.13 V in Bluetooth mode at 1.8 V
       with VCAS at 0.70 VDD, so the supply check failed on a bias outside the tables.
     - moderate
     - The drain axis reaches 1.8 V.
     - ``oroma/tests/characterise.test``, a point at VDS 1.5 V against a single-device run.
   * - 44
     - A 180 um M0 of 3 um fingers drew 4.7 % more gm in ngspice than the tables of 2.5 um fingers
       predict at the same VG.
     - minor
     - The finger widths of the search stay between 2.0 and 2.5 um.
     - The ngspice check of the sizing in ``doc/n_study.md``, gm within 5 %.
   * - 45
     - The MiM capacitance is 11 % higher at ss, so a match centred at tt sits low at ss. The Appendix B
       split of a 108 um, n = 9 sizing scored 3.68 dB at ss, where the same sizing centred at tt reads
       4.11 dB.
     - moderate
     - Finalists are centred with the network before they are scored, and every corner takes the MiM
       capacitance of its own corner from the drawn sides.
     - ``oroma/tests/solve_review.test``: ``rank-score-holds``, and the study in ``doc/n_study.md``.
   * - 46
     - The extracted layout adds capacitance that the model of the devices lacks: fitted to the S11
       minima of the extracted hand-sized layout, about 68 fF across the gate and 40 fF at the CX bottom
       plate. A solve with a 40 fF allowance for it took n = 16 and a 135 um M0, whose CF of 66 fF could
       not hold it: the extracted minima sat at 1715 and 2015 MHz.
     - serious
     - The solve inputs ``extra_gs`` and ``extra_cxb`` put the fitted capacitance into the model's
       network and into the Appendix B split, and ``oroma trim`` fits them again to every trimmed
       layout (``trim::fit_extras``). With them the solver takes n = 9, and its predicted nf_dect at ss
       is 4.03 dB.
     - ``oroma/tests/trim.test``: ``extras-fit``. The trim result ``design/lna_trim.tcl``.
   * - 47
     - Fingers of 2 um in the input row leave its drain columns open and its metal 3 and metal 5 straps
       below their width rules (LVS and DRC of a 120 um M0 of 60 fingers).
     - moderate
     - The solver's finger widths start at 2.25 um.
     - ``oroma trim`` checks LVS of every trimmed layout before it simulates it.
   * - 48
     - An odd finger count of MAC (M1 of 27 fingers, MAC of 9) leaves the cascode row's shared drains
       unmatched in LVS.
     - moderate
     - The solver gives MAC an even finger count.
     - ``oroma trim``'s LVS check.
   * - 49
     - A broken layout still extracts and simulates: the 2 um row read gm_error_pct -99.997 % at tt,
       which a trim would have chased with VG.
     - moderate
     - ``trim::build`` runs ``signoff run signoff/lna.toml --only lvs`` on every layout it builds and stops
       when it does not pass.
     - The trims of the emitted design, which passed LVS at every step.
   * - 50
     - The first extracted reading of the emitted design put the Bluetooth minimum at 2380.2 MHz, 0.82 %
       low, inside the 1 % bar but with little room for the corners.
     - minor
     - The trim steps until both minima lie within 0.3 %, which took one step (2399.4 MHz).
     - ``oroma/tests/trim.test``: ``schematic-converges`` and the step-limit cases.
   * - 51
     - The bench gm of the solver's DC point read 1 % above its target, because the bias search
       interpolated gm per micron while the device figures multiplied the interpolated gm/ID and ID/W.
     - minor
     - ``solve::device`` takes gm and gds from their own per-micron columns, and the DC point settles
       only when the bench gm holds its target.
     - ``oroma/tests/solve.test``: ``bench-gm``.
   * - 52
     - The solve inputs held the extras fitted to the hand-sized layout (40 fF at the CX bottom plate),
       while the trim of the emitted layout fitted 53 fF. A solve on the emitted layout's own fit picks
       another design (M0 of 108 um in fingers of 2.25 um instead of 120 um in fingers of 2.5 um), so
       the committed sizes were not what the solver gives for the layout they draw.
     - moderate
     - Two more rounds of solve, trim and layout. The third solve gave the second's sizes but for CX
       (12.04 against 12.06 um), its layout needed no trim step, and the extras fitted to it (68.74 and
       50.33 fF) lie within 0.1 fF of the solve inputs (``doc/first_sizing.md``, History).
     - ``oroma/tests/emit.test``: ``regenerate``, and ``centre-inside``, which emits the committed trim
       result on a fresh solve of the committed inputs and so holds its CRC-32 and its minima.
   * - 53
     - Emit put a trim made for the n = 9 design onto a solve of n = 4, and took a trim whose DECT minimum
       lay 5 % from the solve's centre, without a word (``emit-trim-other-design``,
       ``emit-trim-other-centres``).
     - serious
     - ``oroma trim`` writes the CRC-32 of the solve result's sizes, as emit writes them, into the trim
       result. Emit fails when it differs from the solve's, or when a recorded minimum lies more than
       0.3 % from the solve's centre.
     - ``oroma/tests/trim_review.test``: both cases. ``oroma/tests/emit.test``: ``centre-inside`` and
       ``centre-past``.
   * - 54
     - check-solver held predictions that include the layout extras against a schematic without them,
       which moved its differences by 6 to 22 points; the Bluetooth Re(Zin) read -12.7 % against the
       15 % bar (``check-extras``).
     - moderate
     - check-solver predicts the result's design again with ``extra_gs`` and ``extra_cxb`` at zero and
       compares that, and applies that prediction's VG. The result's own predictions keep the extras.
     - ``oroma/tests/trim_review.test``: ``check-extras``. ``oroma/tests/check_solver.test``:
       ``result-bare-model``.
   * - 55
     - A trim that fails left the parameter files at its last trial CF and CX (``trim-failed-keeps-params``).
     - moderate
     - ``trim::main`` keeps the text of both parameter files and writes it back when the trim fails.
     - ``oroma/tests/trim_review.test``: ``trim-failed-keeps-params``.
   * - 56
     - The check-solver deck took the bench parts (Q of the inductors, RD width) from the committed
       parameter file rather than from the result it checks (``check-bench-parts``).
     - moderate
     - The deck takes every value of the result's design that the netlist, the bench network or the gm
       deck reads.
     - ``oroma/tests/trim_review.test``: ``check-bench-parts``. ``oroma/tests/check_solver.test``:
       ``result-no-bench-part``.
   * - 57
     - check-solver took the zero crossing of Im(Zin) nearest the centre even when it fell, a parallel
       resonance, where the solver finds the rising one (``check-rising-crossing``).
     - moderate
     - Only rising crossings count, and a sweep with only falling ones fails.
     - ``oroma/tests/trim_review.test``: ``check-rising-crossing``. ``oroma/tests/check_solver.test``:
       ``reading-nearest`` and ``reading-falling-only``.
   * - 58
     - Emit wrote ``inf`` for an infinite CF side or RD length, a CF side below zero, and the last of two
       values of a name set twice in the trim result (``emit-trim-infinite``, ``emit-solve-infinite``,
       ``emit-trim-negative``, ``emit-trim-twice``).
     - moderate
     - The trim result and the solve sizes must be finite numbers, the trim's capacitors, gate bias and
       minima above zero, and every name set once.
     - ``oroma/tests/trim_review.test``: the four cases.
   * - 59
     - Three errors did not name what failed: a garbled size in the solve result, a gm that does not
       move with VG, and a NaN in the gm raw file (``emit-solve-garbled-name``, ``gate-bias-flat``,
       ``check-raw-nan-gm``).
     - minor
     - The messages name the size, the two VG values with their gm error, and the raw file.
     - ``oroma/tests/trim_review.test``: the three cases.
   * - 60
     - The parabola through the least S11 sample and its neighbours assumed even steps, so the vertex of
       samples at 1, 2, 4 and 5 came out at 1.73 instead of 2.3 (``minimum-uneven``). The benches sweep
       in even steps.
     - minor
     - ``trim::s11_minimum`` takes the vertex of the parabola through the three points as they lie.
     - ``oroma/tests/trim_review.test``: ``minimum-uneven`` and ``minimum-known``.
   * - 61
     - Nearly parallel slopes of the two resonances passed the test for a zero determinant and gave a
       CF step of -1.3e14 fF (``centre-ill-conditioned``).
     - minor
     - The trim and the fit of the extras fail when the determinant is below 1e-6 of its terms.
     - ``oroma/tests/trim_review.test``: ``centre-ill-conditioned``.
   * - 62
     - Every replica-core attempt misses gm_bt_mc on paper (finding 15 of the servo plan's review).
       The study reads the replica core with the largest replica that the supply rows allow (N = 4,
       K = 4) at 16.40 % by its budget and 19.44 % from 40 samples in Bluetooth mode, against 5 %.
     - serious
     - The study compares the replica and the direct core by budget and by ideal-op-amp core runs before
       any op-amp or layout is drawn. The direct core at K = 8 with RD in four units meets both Monte
       Carlo rows (4.43 % and 4.82 % in Bluetooth mode); no attempt meets every limit (rows 69 and 70),
       so it is taken forward and not picked.
     - ``make servo`` and ``make check-servo`` in ``.ci/run`` (``doc/servo_study.md``).
   * - 63
     - With RD sensing the op-amp offset is a main term (finding 16). In the picked core 5 mV at the
       op-amp input moves gm by -0.604 % per mV in Bluetooth mode.
     - serious
     - The budget takes the offset through the core's own sensitivity and gives the offset sigma the
       other terms leave by budget and by samples (1.66 mV), the sensed-node range (1.075 to 1.836 V)
       and so an nfet input pair.
       The op-amp is then sized for that room: its offset sigma is 0.92 mV by the budget and 0.87 mV over 40
       followers, and with its systematic offset the rows read 3.18 % (DECT) and 4.57 % (Bluetooth). The
       input is a common-gate pfet stage, not the nfet pair of the plan (row 81).
     - ``oroma/tests/servo.test``: the budget's offset sensitivity against a 5 mV core run within a factor
       of 2 in both modes. ``oroma/tests/opamp.test``: ``offset-budget`` (budget against 40 samples within a
       factor of 1.5) and ``judge-offset``. The sign-off row ``opamp_offset`` over 40 samples.
   * - 64
     - The loop relation left out branch B's body effect (finding 17).
     - serious
     - Branch B's threshold is taken at its own source-body voltage from an ngspice sweep at its own
       current density.
     - ``oroma/tests/servo.test``: gm of M0 from the model within 1 % of the core deck in both modes, and
       RREF with the body effect against without it apart by more than 5 %.
   * - 65
     - The res_high_po head mismatch of the kit (6.3 % over the square root of the width) gives an RD
       of 2.85 by 0.8 um a sigma of 1.98 % (200 instances), so the RD ratio was the largest term of the
       direct core, 3.02 % of gm sigma in Bluetooth mode at K = 4.
     - serious
     - The direct core's RD and its replica are built of four units in parallel of 2.85 by 6.97 um each,
       with the same resistance, which cuts the term to 0.40 %.
     - ``make servo``, attempt 3. ``oroma/tests/servo.test``: the resistor sigma against the kit's own
       formula.
   * - 66
     - The tables take gm from the AC drain current, which at tt reads 1.8 % below the model's own
       ``@m[gm]``, so a core deck that read ``@m[gm]`` stood 1.8 % above the model at the same RREF.
     - moderate
     - The core decks read gm as the gm bench does, from the AC drain current into RFOUT held at AC
       ground at 100 MHz, over the AC gate-source voltage.
     - ``oroma/tests/servo.test``: gm from the model within 1 % of the core deck in both modes.
   * - 67
     - Linear interpolation of the drain current between the 25 mV VGS samples of the tables put
       branch B's VGS a few millivolts off in weak inversion, which at about 0.7 % per mV moved the
       predicted gm by 1 to 2 %.
     - moderate
     - The servo model takes VGS from a cubic in the log of the current, and gm and gds from gm/ID and
       gds/ID at that VGS.
     - ``oroma/tests/servo.test``: gm from the model within 1 % of the core deck in both modes.
   * - 68
     - The ideal op-amp of the core decks settled in the zero-current state with 5 mV of offset
       (VG at -49 V), and in another copy at VG of 124 V, where a saturated node turned the loop around.
     - moderate
     - The op-amp output is held within 0.25 V of the expected gate voltage by a tanh, and the decks set
       the gate by .nodeset. A copy whose op-amp inputs stay more than 0.1 mV apart, or whose gate sits
       more than 0.9 of the 0.25 V clamp from the expected gate voltage, fails the run (row 77).
     - The offset probe and the corner runs of every attempt in ``make servo``;
       ``oroma/tests/servo_review.test``: ``review-loop-settled``.
   * - 69
     - The ideal direct core spreads -6.05 to +5.29 % in DECT mode at the corners of the limits file,
       outside the gm rows. The divider's VCAS of 0.80 VDD moves gm by -1.90 and +1.28 % at 1.62 and
       1.98 V at tt, and with VCAS held at 1.44 V the same core spans -3.97 to +4.13 %.
     - serious
     - Not fixed yet. gm_dect and gm_bt stand in ``signoff/pending``, and the cascode bias is to be
       taken up with lna_servo (build step 5).
     - ``make servo``: the corner runs and the held-VCAS runs of the picked core.
   * - 70
     - The direct core's path at RFSRC (the active reference, its MODE switch and branch B's source
       admittance with its channel noise, and the idle reference behind its off switch) adds 0.091 to
       the noise factor at ss in DECT mode, which puts the model's nf_dect at ss at 4.06 dB against its
       4 dB limit (3.90 dB without a core).
     - serious
     - Not fixed yet. The study takes the core forward and says so; nf_dect already stands in
       ``signoff/pending`` at 4.77 dB (issue 18), and the path's noise is to be measured with lna_servo
       in place (build step 5).
     - ``make servo``: the noise share of every attempt. ``oroma/tests/servo.test``: ``noise-share-dect``
       and ``noise-share-bt``, the share against a Norton fold of the path and its load against a hand
       fold of the whole path.
   * - 71
     - The offset sigma handed to the op-amp came from the budget alone, while the row is also judged
       from the samples: attempt 3 left 1.95 mV, which put its Bluetooth figure from the samples at
       5.35 %.
     - serious
     - ``servo::offset_room`` takes the tighter of budget and samples (1.66 mV).
     - ``oroma/tests/servo_review.test``: ``review-offset-room-samples``.
   * - 72
     - ``check-servo`` passed a result that had lost attempt 3.
     - moderate
     - ``check_main`` asks for the attempts 1, 2a, 2b and 3.
     - ``oroma/tests/servo_review.test``: ``review-check-missing-attempt``.
   * - 73
     - ``check-servo`` took a sampled sigma from 3 samples as a 40-sample run.
     - moderate
     - ``check_budget`` asks for 40 samples in each mode.
     - ``oroma/tests/servo_review.test``: ``review-check-few-samples``.
   * - 74
     - The pick took an attempt whose ideal corner spread leaves the gm rows, as it looked at the Monte
       Carlo and supply rows only.
     - serious
     - ``servo::pick`` asks for the spread and the noise rows too, and gives apart the attempt taken
       forward when none meets every limit.
     - ``oroma/tests/servo_review.test``: ``review-pick-spread``.
   * - 75
     - The pick ignored the noise rows: an attempt whose core puts nf_dect at ss at 4.10 dB would still be
       picked on its Monte Carlo figure.
     - serious
     - ``servo::record`` judges the RF rows with ``servo::nf_ok`` against the noise rows of the limits
       file, and the pick passes over an attempt that breaks one.
     - ``oroma/tests/servo_review.test``: ``review-pick-noise``.
   * - 76
     - The replica core's model misses its deck by +1.52 % (DECT) and +1.26 % (Bluetooth) at ff, -40 C,
       outside the 1 % that the plan asks of the predicted gm.
     - minor
     - Not fixed: the replica core is not taken forward, and the direct core's model stays within 1 %
       of its deck at every corner of the limits file. The case is a listed miss in ``tests/misses``.
     - ``oroma/tests/servo_review.test``: ``review-model-deck-corners``.
   * - 77
     - A core copy whose op-amp never closed the loop came back as a gm reading instead of an error.
     - minor
     - ``run_cores`` checks the residue and the gate line of every copy (row 68).
     - ``oroma/tests/servo_review.test``: ``review-loop-settled``.
   * - 78
     - The noise and load at RFSRC left out the idle reference path, which the plan counts.
     - serious
     - ``servo::rf`` adds the idle reference behind its off switch, with the switch's capacitances from
       an AC run of the switch at ss.
     - ``oroma/tests/servo_review.test``: ``review-rf-idle-path``; ``oroma/tests/servo.test``:
       ``noise-share-dect`` and ``noise-share-bt``.
   * - 79
     - Attempt 3 said RD and its replica take four times the area; four units at the same resistance
       take about 35 times, and the page was not what the code writes from the result file.
     - minor
     - The page gives the area ratio from the sizing (34.8), and the page is written by the same
       run as the result file.
     - ``oroma/tests/servo_review.test``: ``review-cut-area`` and ``review-doc-current``.
   * - 80
     - The loop's other part of the direct core adds 2.7 to 7.9 dB, not the 30 to 40 dB of the plan, and
       its phase turns at a few hundred kilohertz: M0's gate sits behind RB with the 11 pF DC block while
       branch B's gate sits on VG, so above that pole branch B's path, which raises the sensed difference
       as VG rises, is left alone with a gain near 2.
     - serious
     - The op-amp's gain-bandwidth is set where every part keeps its phase within 10 degrees (20.8 kHz by
       the tables), and the whole loop is run at each process and temperature (row 7).
     - ``make servo``: the loop part table of ``doc/servo_study.md``; ``oroma/tests/opamp.test``:
       ``loop-reach-lag``.
   * - 81
     - An nfet pair on a pfet mirror can't hold the sensed nodes, which sit 0.14 to 0.55 V below VDD: its
       input range misses them by 196 mV at ff, -40 C, and its error there puts the Bluetooth row at 10 %.
     - serious
     - ``oroma servo`` sizes two topologies and takes the first that passes every check: the common-gate
       pfet input, whose sources take the sensed nodes, which keeps 134 to 574 mV of margin at the top.
     - ``make servo``; ``oroma/tests/opamp.test``: ``judge-range``.
   * - 82
     - With the common-gate op-amp, a DECT loop released from VG held at 1.3 V stayed there, drawing 8.9 mA
       at tt against the 5 mA row: below its input range the stage leaves x to its mismatch and OUT went
       to VDD.
     - serious
     - MK, a narrow long pfet from VDD into x with its gate on INP, drives OUT low once INP leaves the
       range. The loop then falls to the zero-current state at tt and ff, which the start-up of lna_servo
       must leave; not fixed until the start-up is built (build step 5).
     - ``oroma/tests/opamp_review.test``: ``review-latch-high``, a listed miss in ``tests/misses``.
   * - 83
     - The common-gate pair is driven at its sources with its well on VDD, so its transconductance is
       gm + gmbs, 25 % above gm, and the op-amp's unity-gain frequency came out 49 % above the tables'.
     - moderate
     - The sizing takes (gm + gmbs) / gm from an ngspice .op of the pair device at its current.
     - ``oroma/tests/opamp.test``: ``gain-schematic`` (gain and unity-gain frequency within 25 % of an .ac
       run of the schematic) and ``ugf-hand``.
   * - 84
     - Mirror devices of 0.43 and 0.84 um copying 107 and 20 um diodes did not follow their ratio: M6
       carried 3.5 times its share.
     - moderate
     - Devices of a mirror with a large ratio are at least 1 um wide, and M6 at least 2 um.
     - ``oroma/tests/opamp.test``: ``gain-schematic``.
   * - 85
     - The offset was judged at 0.8 VDD only, while the input range allows the follower's error to move
       1 mV; a follower 0.9 mV off at the sensed nodes passed and put the Bluetooth row at 5.17 %.
     - minor
     - The judgement takes the follower's largest error over the sensed nodes at tt, 27 C.
     - ``oroma/tests/opamp_review.test``: ``review-range-bound-offset``.
   * - 86
     - The loop part kept the gm bench's 1 nF AC short on RFOUT, which lna_top lacks; the loop gain at DC
       was read at 1 Hz, past the op-amp's dominant pole; the loop was run at the three corners of the
       limits file only, and the page's crossing came from the tables at tt.
     - moderate
     - The short is left out, the loop is read from 0.01 Hz at each process and temperature, and the page
       gives the crossings its runs read (19.1 to 81.7 kHz).
     - ``oroma/tests/opamp_review.test``: ``review-loop-part-short``, ``review-loop-worst-pick`` and
       ``review-crossing-claim``; ``review-loop-gain-dc`` stays a listed miss, since the op-amp's own gain
       is read with OUT at 0.8 VDD and the loop's with OUT at VG.
   * - 87
     - The op-amp's current left out what its inputs draw, and the judgement took a current or an offset
       sigma below zero as good.
     - minor
     - The follower runs on its own supply and its INP draw is added; both values below zero fail.
     - ``oroma/tests/opamp_review.test``: ``review-current-inputs`` and ``review-judge-negative``.
   * - 88
     - The op-amp's offset at the loop's point moves the corner gm rows by 0.12 to 0.16 % in DECT mode, to
       -5.91 % at ss, 85 C and +5.41 % at ff, -40 C.
     - moderate
     - Not fixed: the core with the op-amp ideal already misses those rows (row 69), and gm_dect stands in
       ``signoff/pending``.
     - ``oroma/tests/opamp_review.test``: ``review-corner-rows-offset``, a listed miss in ``tests/misses``.
   * - 89
     - The kit's cap_mim_m3_1 generator takes at most 30 um a side and clamps a larger one without an error.
     - minor
     - CC is drawn as a 2 by 2 array of 30 um units with the same total area.
     - ``signoff run``: LVS and extraction of servo_opamp.
   * - 90
     - The sign-off refuses a command bench whose command does not read ``$SIGNOFF_NETLIST``, so the layout
       check's figures were not taken.
     - minor
     - The layout check also reads the extracted netlist and holds the gate width on each ring net (or the
       source width of the pair) to the layout's within 1 %.
     - ``oroma/tests/layout_check.test``: the netlist cases; the rows ``layout_faults`` and
       ``opamp_layout_faults`` in ``signoff run``, with the faults ``guard_ring_deleted`` and
       ``opamp_dummy_deleted``.
