Design review
=============

Each row is a fault that was found in the plan, with the case that shows it, its severity, the change
that answers it and the test or run that covers it. Rows 1 to 14 are the findings of the first review of
the architecture and row 15 comes from the second review of the plan. Rows 16 to 18 were found in
simulation of the first layout, and rows 19 to 25 in a review of the built core, switch and benches by a
reviewer who had no part in them, with the requirements and the plan. A row whose part is not built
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
     - ``sparam_bt`` on the extracted ``lna_top`` at tt, ss and ff in ``signoff run``. The capacitance
       budget case without CF waits for ``oroma solve`` (build step 3).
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
     - The budget is made at the Bluetooth point with the pair AVT, with three recorded attempts.
     - ``oroma fit-avt`` fits the pair-difference AVT (``tests/cases/mismatch/avt.tsv``), and
       ``oroma/tests/mismatch.test`` holds it to direct 200-pair runs. The budget itself waits for
       the servo (build step 5).
   * - 6
     - A start-up that pushes current into branch A latches the zero-current state.
     - serious
     - The start-up sinks from the branch B pfet drain and is released by a copy of the branch A current.
     - Not yet covered: build step 5.
   * - 7
     - An op-amp compensated as a follower oscillates inside the servo loop.
     - serious
     - The op-amp is compensated for the whole loop, with 60 degrees of margin broken at VG.
     - Not yet covered: build step 5.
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
     - Not yet covered: build step 3. The first hand sizes were centred by hand at tt
       (``doc/first_sizing.md``).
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
     - The faults input_w_half_gain and input_w_half_s11 run in every ``signoff run``. Even at a fixed
       VG the gain row is not caught (17.30, 16.02 and 17.08 dB at tt, ss and ff), and s11_dect moves
       only to -16 dB, so both stand in ``signoff/pending`` with their figures.
   * - 14
     - At ss, -40 C and 1.62 V the pfet drain falls to about 0.35 V, below the op-amp input range.
     - moderate
     - The solver checks the op-amp input range and cascode margins at every corner and crossing.
     - Not yet covered: build steps 3 and 5.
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
       (1 + 0.995 x 358.15 / 290 by hand), where the old convention would read 3.0 dB.
   * - 16
     - Sign-off extracts capacitance only. With ``parasitics = "rc"`` on ``lna_top`` the first core
       layout read gm_error_pct -8.0 % and nf_max_db 3.69 dB at tt in DECT mode, against 0.02 % and
       3.16 dB with capacitance only, from about 1.7 ohm in the M0 source path and 24 ohm to the gates.
     - serious
     - The core layout gives every finger pair its own source stripe and via stack and contacts every
       gate at both ends, which brought the rc figures to -5.0 % and 3.67 dB. The rest is the diffusion
       contacts and finger poly as Magic models them. Sign-off stays on capacitance only, because a
       two-tone transient on the rc netlist ran for more than 15 minutes.
     - Not covered in CI: ``signoff sim`` of ``gm_dect`` and ``noise_dect`` with ``parasitics = "rc"``
       in a scratch copy. The item stands in ``signoff/pending``.
   * - 17
     - With VCAS at 0.667 VDD, M0 leaves saturation at ss, 85 C and 1.62 V before gm reaches 20 mS, so
       no VG, and so no servo, can hold the DECT target there (17.5 mS at most in VG steps of 0.833, 0.87
       and 0.90 V).
     - serious
     - VCAS is 0.75 VDD.
     - ``gm_dect`` at ss with VG raised by hand reaches 20 mS at 0.864 V (``doc/first_sizing.md``).
       The crossing runs of the servo (build step 8) will cover it in CI.
   * - 18
     - The first 24 um switch put 38 ohm in series with CX and gave about 18 % of the output noise at ss,
       where the plan expected about 0.2 dB.
     - moderate
     - MSW is 72 um, which took the schematic's NF at tt from 3.22 to 2.93 dB.
     - ``noise_dect`` and ``noise_bt`` in ``signoff run``.
   * - 19
     - The gate resistance of M0 is simulated by nothing: the kit models set rgatemod = 0 and the
       extraction has no resistance under a gate. By hand, 24 fingers of 4.5 um fed from both ends give
       about 5 ohm, and 5 ohm put between Lg and RFIN in a copy of the ``noise_dect`` deck raised NF at
       tt from 3.18 to 3.55 dB.
     - serious
     - Narrower fingers of M0 (2.25 um gives about 1.25 ohm) and the gate resistance in the solver's
       noise budget. Not made yet, so the sign-off NF is optimistic by about 0.37 dB.
     - Not covered: the item stands in ``signoff/pending``.
   * - 20
     - At ss, 1.62 V and 85 C, with gm held by hand at 20 mS, M0 and M1 leave saturation at the block's
       own P1dB (-15.6 dBm on the schematic: M1 -41 mV and M0 -9 mV at the worst instant), while both
       keep 63 to 136 mV at -20 dBm.
     - moderate
     - VCAS was raised from 0.75 to 0.77 VDD. Which P1dB level the 50 mV rule of the plan means is left
       to the solver, which must print the margin from a transient.
     - Not yet covered: build step 3 and the crossing runs of build step 8.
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
     - Not yet covered: build step 3.
   * - 24
     - The schematic netlists carry no ad, as, pd or ps, so ``--schematic`` runs have little junction
       capacitance (3.1 fF cdd on the off switch), and first sizing runs on the schematic were optimistic.
     - minor
     - None yet. Sign-off and every trim in ``doc/first_sizing.md`` after the first used the extracted
       netlist.
     - Not covered.
   * - 25
     - Rollett k alone does not show unconditional stability.
     - minor
     - ``sparam_dect`` and ``sparam_bt`` also print delta_max, the largest |S11 S22 - S12 S21|.
     - ``signoff run``: 0.75 and 0.76 at tt, 0.69 and 0.70 at ff, with k at least 5.3.
