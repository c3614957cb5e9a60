Design review
=============

The plan of lipwmfront was reviewed before design work by reviewers who had no
part in it and who were given only the specification and the plan. They worked
concrete cases by hand against the kit's process specification and ran no
simulation. Each finding below was fixed in the plan, and no limit was eased.
The last column names the bench, row or fault that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fault table planted the pull-up on rst, which is the correct
       wiring. Built that way the pull-up conducts in reset, pd settles near
       0.8 V and the trip charge is about 0.66 pC.
     - blocks trip_charge and the faults check
     - The pull-up's gate is rst. The planted fault moves it to the
       complement of rst.
     - fault ``pullup_on_rst_b`` (fails trip_charge); transfer
   * - 2
     - A long sensing transistor (threshold 0.2 V) leaves pd near 0 V at the
       trip when fast and hot, so the pd-side switch device is not suppressed
       and the channel is off by tens of percent at 100 pA.
     - blocks linearity at ff_1p32v_70c
     - The sensing transistor is at minimum length (0.13 um), for the
       highest threshold. At 1 um wide pd stayed above 0.2 V at the trip at
       ff_1p32v_70c. At 3.5 um (finding 14) it is near 0.15 V, and the
       leakage it lets through is checked against the linearity budget.
     - transfer prints pd_trip_mv and pd_leak_pa at every corner; linearity
   * - 3
     - The switch leakage was estimated one to two decades low. A long
       switch at 0 V gate leaks 7 to 48 pA into pd at a 0.19 V trip level.
     - risks linearity at ff_1p32v_70c
     - The switch length was chosen from a bench of its off current at the
       trip level. Minimum length has the highest threshold in this kit, so
       both devices are 0.5/0.13 um and no gate boost is needed.
     - transfer (pd_leak_pa at ff_1p32v_70c); linearity at 100 pA
   * - 4
     - The boost drains kick the shared mirror gate by 16 to 36 mV. With a
       2 us reset, I_RST is still 11 to 40 % high at edge 0, and the first
       and second codes at 10 nA differ by 3 to 10 counts.
     - blocks model_codes, risks model_time
     - RESET_CYCLES is a parameter, 128 cycles (16 us), more than five gate
       time constants. Every measured conversion follows a full reset after
       an earlier conversion.
     - channel (code_10n_first against code_10n); transfer (gate_error_mv)
   * - 5
     - The reset loop was damped with the integration capacitance of vc. In
       reset vc also carries the boost legs, giving 43 to 56 degrees of phase
       margin at ss_1p08v_0c, and the loop could not be broken on an
       extracted core.
     - blocks reset_stability
     - The boost legs join into one drain switch, the short switch keeps R_on
       low at the slow corner, and lpw_core brings out pd_gate and pd as two
       pins that lipwmfront joins. The bench breaks the loop there.
     - reset_loop (Tian's method) at every corner
   * - 6
     - vc carries 18 to 26 fF once the junctions are counted. At the slow
       corner the detector then takes 3.9 to 5.1 % of the linearity budget at
       10 nA.
     - risks linearity at 10 nA
     - The first stage trips close to vc's resting level (about 0.26 V at
       typical) and the second stage is a fast inverter.
     - transfer at ss_1p08v_0c; linearity
   * - 7
     - Arming on any low trip sample after edge 1 can use a sample held over
       from reset, or the vc glitch between edges 0 and 1, and return a code
       of 3 to 5 instead of about 100.
     - risks convert and model_codes
     - Synchronised samples before edge 9 are ignored, and two consecutive low
       samples arm the capture.
     - controller testbench cases with trip high through reset and a 100 ns
       glitch after edge 0; channel (convert)
   * - 8
     - At 70 C the dark current alone (41 pA) ends a dark conversion in about
       3.8 ms, so the timeout never fires, and the 10 pA point needs about
       12 ms, beyond the 16-bit counter.
     - minor
     - The timeout is an under-range flag for I below about 15 pA at
       typical. The 10 pA figure comes from the analog bench alone.
     - controller testbench timeout case; faint
   * - 9
     - Once lpw_core is drawn its extracted netlist is simulated, so a fault
       patched into the SPICE alone moves nothing, and a layout fault cannot
       be named in a configuration of kind models.
     - blocks the faults check
     - Circuit faults in lpw_core patch the layout script as well. The layout
       fault lives in the analog configuration of lpw_core.
     - each fault entry, once lpw_core is drawn
   * - 10
     - A fixed 1 TOhm hold puts pd 85 to 145 mV off the trip point at
       ff_1p32v_70c, so the noise is referred through the wrong gain.
     - risks noise
     - pd is held where the detector's first stage sits at its threshold,
       by a current equal to what its devices put into pd there (found by a
       DC sweep of a held copy), and the noise is referred to the sense gate
       through the real gain. The photodiode's own shot noise is stated
       apart.
     - noise prints vc_op_mv beside total_uv at every corner
   * - 11
     - With a ratio of 33 and moderate inversion the trip charge is about
       158 fC, 1 % inside the limit of trip_charge.
     - risks trip_charge
     - The ratio was first set to 24, which put the trip charge near 115 fC
       at typical. Once the sensing transistor was widened into weak
       inversion (finding 14) the swing lost its moderate-inversion excess,
       and the ratio went back to 33 for about 123 fC.
     - trip_charge; convert_typical
   * - 12
     - A 12 to 14 ms transient at a 10 ns step needs about 1.4 million points.
     - minor
     - Long transients take their maximum step from the slope of pd (about
       1 mV a step).
     - faint; the CI wall time is recorded with each landing

Review of the first cut
-----------------------

The first cut was then read as built (netlists, benches and waveforms of pd,
vc and trip at three corners), and its controller was run in Icarus with trip
held high from reset. The changed parts of the plan were read by one reviewer
who had no part in them and ran no simulation. Each finding was fixed in the
plan, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Light above about 150 nA trips the detector before the first counted
       sample, so the capture never arms and the conversion ends at 65,535
       with timeout set. Bright light reads as dark.
     - wrong output at the bright end
     - Before arming, two consecutive high samples end the conversion with an
       over-range flag. timeout is set by the counter's overflow alone.
     - logic bench over-range case; the bright bench (a 2 uA conversion on
       transistors)
   * - 14
     - The sensing transistor at 1/0.13 um had g_m/I_D at I_RST of 0.79 of
       its value at I_INT at typical and 0.74 at ss_1p08v_0c, near an
       inversion coefficient of 0.36, so part of the swing followed the
       device's beta and not the current ratio.
     - risks the cancellation of threshold and mirror gain
     - The sensing transistor is 3.5/0.13 um and the ratio is 33. g_m/I_D at
       I_RST is at least 0.87 of its I_INT value at every corner, and the
       extra leakage at the lower trip level stays inside its share of the
       linearity budget.
     - sense_op (gmid_ratio) at the three corners; transfer (pd_trip_mv,
       pd_leak_pa, linearity)
   * - 15
     - With rst_sw and boost_sw swapped into lpw_driver, the 10 nA
       conversions shorten to about 41 counts at ss_1p08v_0c. A channel deck
       that steps the light at a fixed time then finds the channel out of
       reset at the step and quits, so the fault voids the run.
     - blocks the model's circuit fault
     - The model bench runs the channel at 10 nA and at 1 nA as two ngspice
       processes, so no run depends on the length of a conversion.
     - the swap fault's entry (fails model_codes)
   * - 16
     - A model fitted at 1 nA and 10 nA returns the block's own figures where
       model_codes and model_time compare, so neither row can fail for an
       error in the model.
     - risks model_codes and model_time
     - The fit uses 316 pA and 3.16 nA (and 100 pA for a third point), never
       1 nA or 10 nA, and the leakage comes from an operating point at the
       trip level.
     - model_codes and model_time, as predictions
   * - 17
     - After arming, the controller captures on the first high sample, so a
       100 ns glitch over edge 16 at 1 nA gives code 17. The plan said that a
       single high sample changes nothing.
     - minor (text of the plan)
     - A lone high sample is ignored only before arming. After arming it is
       the capture.
     - logic bench glitch cases before and after arming
   * - 18
     - Below about 14 pA (12.3 pA at ss, 15.3 pA at ff) a conversion outlasts
       the 16-bit counter, so a transfer curve through lpw_control cannot
       reach 10 pA.
     - minor
     - The faint end of the model's transfer curve is its time with the
       counter left out, and the datasheet says so.
     - the model's transfer-curve record
