Design review
=============

Each row is a fault that was found in the plan, with the case that shows it, its severity, the change
that answers it and the test or run that covers it. Rows 1 to 14 are the findings of the first review of
the architecture. Row 15 and later come from the second review of the plan. A row whose part is not built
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
     - Not yet covered: the servo is build step 5, the tables step 2.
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
     - Not yet covered: build steps 2 and 5.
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
     - The tables take Cgg from the AC gate current.
     - Not yet covered: build step 2. The first sizing took M0's Cgg from an AC gate current.
   * - 13
     - With the servo holding gm, halving the input width moves the gain by only 0.4 to 0.7 dB.
     - moderate
     - input_w_half_gain runs at every corner, and S11 catches the same patch.
     - Not yet covered: build step 6.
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
