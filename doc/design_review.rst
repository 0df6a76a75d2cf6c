Design review
=============

The plan of tine_osc was reviewed against the specification before any circuit was drawn, by
working concrete cases through its equations at the worst corner. A second reading of the plan
added the cases S1 to S3. Each case below failed on the plan as first written. The table gives its
severity, the fix that the design carries, and the test or run that covers it. The last column says
whether that test exists in the repository today. Where it does not, the row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - Trim range too narrow. With K_eff from 3 to 8, Cp 3 pF and a low start-up gm, code 0 gives
       64 to 68 mV, so no code reaches the 68 mV floor of the trimmed amplitude.
     - serious
     - K_eff is set by the trim DAC's mirror ratio, (62 - code)/16 with T2 = T1, so it halves from
       code 0 to code 31 on a base of 31 units. The pMOS sensor's slope factor (about 1.55) and
       its coupling loss make the amplitude more sensitive to K_eff than the plan's 10 to 3.3
       assumed, so this range spans the same amplitudes. M/R is to be held within 20 % at every
       corner, and one step must stay below 2.5 mV.
     - rows amp_trim and amp_trim_mc, and a recorded trim search at Cp 1 and 3 pF
     - yes: the trim bench; the model's amplitude at every code at Cp 1, 2 and 3 pF and every
       corner is ``make model-record`` (doc/amp_codes.png); amp_trim is met at all nine points
       (72.53 to 82.41 mV in the CI run of commit 81af704)
   * - R2
     - Start-up gm leaves the window in which Rn is at least 1.65 MOhm (18.6 to 49.1 uS over the
       corners and Cp), and code 31 with a low gm gives 1.19 MOhm.
     - serious
     - gm_start is 30 uS at the reset code 16, within -35 % and +55 % over corners, slope factor
       and mismatch. Every code keeps at least 1.6 times the critical gm.
     - row rneg at the reset code, a recorded run at codes 0 and 31
     - rneg only
   * - R3
     - The regulator law used n*UT for the degeneration drop, but T2's bulk is at VSS, so R sized
       that way gives 22 uS where 30 uS was wanted.
     - moderate
     - I_reg = (UT/R) ln(K_eff / I0(A/nUT)) and gm_start = M ln(K_eff)/(nR) in the design and
       the model.
     - agc block bench printing I2*R/UT against ln K_eff; row model_match
     - agc bench only
   * - R4
     - Trapezoidal steps lower a simulated frequency by (2 pi/N)^2/12 (329 ppm at 100 points a
       cycle), far more than the 9 to 16 ppm of true pulling, so no frequency can be read from a
       transient.
     - serious
     - The amplitude is taken by envelope balance between a low and a high start, with one clock
       edge per gate cycle. Pulling and pushing come from .ac.
     - rows osc_tt and osc_corners; the resonator-alone deck (decay 2Lm/Rm within 1 %)
     - yes
   * - R5
     - A pseudo-resistor with a fixed gate rectifies and holds its DC node 43 mV off the mean of
       an 80 mV swing. The clock reference then gives 68 % duty and the detector trips at 56 mV.
     - serious
     - Where the DC level matters the pseudo-resistor is odd-symmetric. The regulator's R1 is a
       pMOS pair in one well, with its gates coupled to the well and biased near 2 nA so that the
       well follows at fs. The clock reference is one pMOS whose well and gate sit on the
       midpoint of its terminals, because the pair moved the reference by up to 14 mV over 10 seeds at
       tt (schematic, the clock comparator's note). The
       detector restores its coupled node to a follower level near 0.8 V. Each DC error must stay
       below 1 mV at 80 mV.
     - own rows r1_dc_error, clkref_dc_error and restore_dc_error at every corner; rows duty and
       duty_mc. Mismatch of the R1 pair and of the restore pair is not run yet.
     - yes, nominal only
   * - R6
     - One capacitor cannot hold the filter time constant within 0.2 to 5 ms against a 0.1 to
       10 GOhm pseudo-resistor. At 10 GOhm each run needs 10 800 cycles to settle.
     - moderate
     - The filter's pseudo-resistor is replica-biased from the bias current, which holds its spread
       to 10 times and tau_f to 0.2 to 2 ms.
     - agc block bench printing tau_f; row agc_loop
     - yes: own row tau_f (agc bench) and agc_loop (model)
   * - R7
     - A binary search on a flag ends on one side of VREF, so quantization adds 0 to 1 step, not
       half a step each way. The budget summed to 11.5 of 12 mV.
     - moderate
     - Budget of one step 2.5 mV, detector 4 mV, model 3 mV and mode change 1 mV, 10.5 of 12 mV.
     - rows amp_trim and amp_trim_mc; a recorded detector trip run over 10 seeds
     - yes: the trim bench; own row det_trip_error_mc over ten seeds at every corner
   * - R8
     - Each whole-macro run settles for 5 tau_f first, and the trim rows need about six runs a
       point, so CI needed 176 minutes on 2 cores.
     - serious
     - tau_f is at most 2 ms, a whole-macro transient costs at most 60 s of CPU, and one trim bench
       gives the trimmed, untrimmed and model figures from its own runs.
     - the CPU time of every bench in the README, from the CI run's folders (the report gives
       only the check's total); in the CI run of commit 81af704 the whole run took 184.7
       CPU-minutes, 28.6 minutes on 8 cores, and an osc point 99 s on average, over the 60 s budget
     - yes, budget of a transient missed
   * - R9
     - The trim engine runs on the macro's clock. A code that stops the oscillator, or a flag stuck
       high, halts it with PD_EN asserted.
     - moderate
     - Every code oscillates at every corner and Cp. The asynchronous reset clears PD_EN and the
       code without a clock.
     - row trim_reset; the recorded run at codes 0 and 31
     - yes: trim_reset; own rows rneg_codes, rneg_code31_cp1 and rneg_code0_cp3
   * - R10
     - The block budgets summed to 0.661 uA, and the core needs 0.375 uA at 80 mV, not 0.35 uA.
     - minor
     - Core at most 0.42 uA, total at most 0.68 uA against the 1.3 uA limit.
     - row idd
     - yes
   * - S1
     - The drain swings about four times the gate amplitude (0.27 V peak at Cp 2 pF, 0.33 V at
       3 pF). A one-sided pMOS Rb would lower the drain's mean by 0.23 V and put its valley below
       VSS, so MN1 would leave saturation every cycle.
     - serious
     - Rb is a one-sided nMOS, whose shift raises the drain's mean. The drain's valley is printed
       by the duty bench, and amplitude and duty are run at Cp 1 and 3 pF too.
     - own rows xd_valley (duty bench, every corner), osc_cp and duty_cp (Cp 1 and 3 pF at tt)
     - yes
   * - S2
     - A trim search started at power-up decides its MSB while the oscillation is still growing
       (77 ms per factor e at Cp 1 pF), reads AMP_HI = 0 and ends near code 15, about 91 mV.
     - serious
     - The trim engine must wait out the worst-case start-up before its first decision.
     - a logic test that starts from a few millivolts
     - yes: trim_bench starts every model search from 3 mV with start tied high, and the trim
       bench searches from the noise floor after the supply step
   * - S3
     - A DC restore of the detector's coupled node to VSS needs pMOS gates several hundred mV
       below VSS. A one-sided device shifts the node by 43 mV.
     - serious
     - The detector restores its coupled node to VM, a pMOS follower level near 0.8 V, and
       compares the peak with VR, an equal follower driven from VREF, so VR - VM = VREF.
     - own row restore_dc_error; the detector's trip bench (run by hand)
     - yes

Checked and found to close: the AGC loop's damping, supply pushing (below 2 ppm/V by analysis),
the duty error from offset and skew, headroom at ss_cold, and the trim engine's handling of a
chattering flag and of a reset in mid-search.

Review of the first circuit
---------------------------

The first circuit, as simulated on its schematic, was reviewed against the specification a second
time. The cases D1 to D12 below failed on it. Figures of each covering row are in the README's
results table, with the run that made them; a row that still misses stands in
``signoff/pending`` with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 20 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - D1
     - rneg was 1.42 MOhm at ff_hot with Cp 1 pF: the triode pMOS degeneration with its gate on
       VSS followed VDD - VTp, so gm_start spread -30/+35 % over the corners.
     - serious
     - The degeneration is 24 units of the IAGC diode in weak inversion, with the diode's gate
       and source, so its forward current is 6 IAGC at every supply and corner, and the start-up
       current follows IBIAS and a device ratio (doc/agc.md). The coupling Cin stayed at 1 pF.
     - row rneg on the extracted core, regulator and DAC, Cp 1 to 3 pF at every corner
     - yes
   * - D2
     - The end codes lost the start margin: 1.19 MOhm at ff_hot Cp 1 pF code 0, 1.32 MOhm at
       ss_cold Cp 3 pF code 31.
     - serious
     - The D1 degeneration narrows gm_start's spread at both ends of the code range.
     - own rows rneg_code31_cp1 and rneg_code0_cp3 (at least 1.65 MOhm) and rneg_codes (at least
       1.3 MOhm at codes 0 and 31, Cp 1 to 3 pF), every corner
     - yes
   * - D3
     - The pushing deck read 37 to 74 ppm/V because its operating point was a transient average,
       not the regulated point.
     - serious
     - bench/push.sp holds the filter node at the value that bisection finds for
       -Re(Z(fs)) = Rm at each supply, then finds the balance frequency there, and prints
       pulling too. The crossing is taken in double precision, since the measure statements
       round to seven digits, which quantized the figure.
     - row pushing
     - yes
   * - D4
     - The clock comparator's offset was about 12 mV sigma, so the duty ran 39.2 to 60.6 % at
       55 mV over ten seeds.
     - serious
     - Two mirrored halves with larger pairs and a latch (doc/clk_sq.md); the reference's
       midpoint M carries its well and bottom-plate capacitance in the netlist.
     - rows duty_mc at every corner; own rows clksq_duty_mc (55 mV, ten seeds), its stretch
       row, clksq_skew, clksq_kick, clksq_idd
     - yes
   * - D5
     - The duty rows ran at the reset code, about 93 mV, above the trimmed 80 mV and the 55 mV
       floor.
     - serious
     - The comparator alone is judged at 55 mV (D4's rows).
     - own row clksq_duty_mc; own row trim_duty_mc, the trim bench's duty at its chosen code over
       the seeds of amp_trim_mc
     - yes
   * - D6
     - The detector's offset was about 5.5 mV sigma against +-4 mV.
     - serious
     - Larger pairs, then an auto-zero while the enable one-shot runs (doc/failures.md, detector
       rounds).
     - own row det_trip_error_mc (ten seeds, every corner); amp_trim_mc with the trim bench
     - yes
   * - D7
     - AMP_HI was invalid for about 0.2 s after PD_EN rose.
     - moderate
     - A one-shot at enable clamps N, MID and G to the follower levels; a keep-alive while off.
     - own rows det_wake, det_off_current, det_xg_load, det_zero_start
     - yes
   * - D8
     - The clock reference's midpoint M carried no well or bottom-plate capacitance.
     - moderate
     - M's capacitances are in the netlist and in the divider's sizing.
     - own row clkref_dc_error at every corner, and the planted circuit fault
       tests/faults/clkref_equal_divider.patch, which it catches
     - yes
   * - D9
     - The trim DAC did not reach 80 mV at Cp 1 pF: code 31 gave 83.8 mV at tt.
     - serious
     - K_eff = (67 - code)/30 from one array of 30 diode, 36 base and 31 leg units, so K_eff
       spans 2.23 to 1.20.
     - own rows reach_low (code 0, Cp 3 pF, at least 84 mV) and reach_high (code 31, Cp 1 pF, at
       most 76 mV) at 27 C and every corner; ``make trim-step`` for the step near 80 mV
     - yes
   * - D10
     - The osc bench ran five transients of 85 s a point.
     - moderate
     - One transient from a predicted start, the filter bypassed while the macro settles, Rm
       stepped for 50 us between windows to move the amplitude, the growth taken from the
       motional current, a 92.7 ns step at reltol 1e-4 (bench/balance.sp).
     - the README's CPU column
     - yes: 82 to 195 s a point, 99 s on average, in the CI run of commit 81af704; one point of
       eleven (tt, Cp 1 pF, four windows) over the 3 minutes
   * - D11
     - K_eff was a ratio of units in two cells.
     - moderate
     - The diode units moved into trim_dac, which draws diode, base and legs as one 11 by 9
       common-centroid array with a dummy ring (doc/trim_dac.md).
     - LVS of signoff/trim_dac.toml, own row dac_keff on the extracted DAC; every macro row runs on
       the extracted DAC
     - yes
   * - D12
     - The steady benches were not at the steady amplitude away from Cp 2 pF, and at Cp 1 pF the
       drain swung up to where the output pMOS left saturation.
     - moderate
     - bench/start.spice, a start law fitted to the osc bench's balance at each corner and Cp
       (``make start-law``, tools/fit_start.py); the steady benches start there and print the
       drain's peak beside its valley.
     - rows duty_cp and xd_valley at the start law; own row xd_headroom; the amplitude of the
       duty bench against the osc bench in the README
     - yes; within 5 % at tt and ss_cold, missed at ff_hot (Cp 2 pF) and at Cp 1 pF, and
       xd_headroom missed at ss_cold with Cp 1 pF
