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

Review of the signed-off channel and of step 4
----------------------------------------------

The signed-off channel was then read and run as built: copies of the sign-off
decks were run on the extracted core, and further runs measured the power
split, a sleep-like state and the model at currents it was never fitted to
(findings 19 to 25). The plan of step 4 was then read by one reviewer who had
no part in it, by hand from the specification, the plan and the landed design
(findings 26 to 31). Each finding was fixed in the plan, and no limit was
eased. Findings marked "next step" belong to the low-power controller and the
model's repair, which follow this step.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The two inverters of the detector acted as one linear amplifier. At
       100 pA trip rose in 3.1 us at tt and 7.5 us at ff_1p32v_70c (29 us at
       10 pA), and the second inverter conducted up to 20.6 uA meanwhile,
       140 of 461 nA at 1 nA at ff.
     - a third of the supply at ff, and an edge no flip-flop accepts
     - Regeneration from trip back into the detector, released in reset, a
       starved second stage and the inner node held in sleep. The hold and
       the starved stage landed. The regeneration did not, because no
       regenerating detector tried could be judged by the benches (design
       notes, "Regenerative detector not landed").
     - supply_1n_corners, supply_10n and sleep_current cover the hold and the
       starved stage; trip_edge (edge bench, every corner) is unmet and on
       the pending list, as is the fault with the feedback device left out
   * - 20
     - The reset state drew I_RST (1.77 uA) for the whole 16 us reset and
       whenever the controller idled, so a 10 nA cycle averaged 1.18 uA at
       tt and 1.34 uA at ff.
     - breaks the battery budget above about 3 nA and in idle
     - boost_sw is high only for the last BOOST_CYCLES of the reset, and the
       channel sleeps between conversions.
     - supply_10n and supply_1n_corners (channel); sleep_current
   * - 21
     - With the middle node at vdda the pd-side switch device saw 1.17 V. A
       −3σ device leaked 19.6 pA at the trip level at ff_1p32v_70c, and
       100 pA landed 5.41 % off its 1 nA value with the sensing
       transistor's own −3σ share.
     - yield on linearity at the hot corner
     - The middle node is held at or above pd's reset level (finding 26).
     - linearity_hot_mismatch (40 samples at ff_1p32v_70c); transfer prints
       the middle node and pd's mean current over the ramp. No holder is
       built, because the pull-up to vdda already keeps the middle node above
       pd's reset level (finding 33)
   * - 22
     - The model's noise was the integration noise alone, 74 uV at tt
       against 127.5 uV with the reset kT/C, so its histogram showed half
       the code noise.
     - understates the code noise
     - The model takes reset and integration noise over the detector's band.
     - model bench (noise_uv with its reset and integration parts and the
       band, 150.4 uV at tt); histogram record (sigma 1.24 counts at 1 nA)
   * - 23
     - The fitted detector delay was not monotonic in the current, and its
       coefficient k changed sign between corners.
     - risks model_codes and model_time away from the compared currents
     - A delay law with k ≥ 0, measured from pd's crossing to trip, with a
       block run at 31.6 nA and the fit's residual printed.
     - model bench (delays, bounded fit and residual); model_codes and
       model_time. The landed detector does not follow the law, so k sits at
       its bound of 0 at tt and ff_1p32v_70c (design notes)
   * - 24
     - The code counts to the second synchroniser flop, so it exceeds
       Δt × 8 MHz by 1 to 2 counts, and 10 × code at 10 nA was 4.1 % off the
       1 nA code at tt.
     - the user sees worse linearity than the rows
     - lpw_control takes the synchroniser's latency off the count.
     - code_linearity (channel bench, every corner); the logic bench checks
       code = floor(Δt × 8 MHz) against the model's Δt
   * - 25
     - The datasheet gave no temperature coefficient of the trip charge, and
       a stopped clock or an early release of rst_n gives a plausible wrong
       code.
     - minor
     - The datasheet states the coefficient, that clk runs through a
       conversion and that rst_n holds until vdda and ibias have settled.
     - datasheet
   * - 26
     - Holding the middle node near pd's trip level makes it the pd-side
       device's source whenever it is below pd. At ff 100 pA then moves by
       −8 to −21 %.
     - would break linearity at ff
     - The middle node is held at or above pd's reset level at every corner,
       never below pd, with margin over the holder's own mismatch.
     - linearity at ff_1p32v_70c; linearity_hot_mismatch; transfer's
       mid_margin_mv
   * - 27
     - After the flow lpw_control draws tens of microwatts at 8 MHz, about a
       hundred times the analog channel, so power rows on vdda pass while
       the IP misses its purpose.
     - the controller sets the IP's power
     - clk_req, clock gating and the controller's energy and leakage as
       figures of the flow bench.
     - controller_energy and controller_leakage (flow bench, gate-level
       activity of the routed netlist); power_10sps_analog covers the analog
       channel alone
   * - 28
     - Asleep with the reference still sinking 50 nA, an opened ibias
       connection leaves the sink no path but through the channel, and
       lpw_driver alone leaked about 6 nA at ff.
     - breaks sleep_current and power_10sps_analog
     - In sleep the ibias pin is clamped to vss by a device that is on, the
       driver leaks little, and the datasheet asks the system to turn its
       reference off.
     - sleep_current with the reference sinking; wake_first with the
       reference stopped and restarted
   * - 29
     - A low-bias mode at ibias of 5 nA lowers pd's trip level at ff to about
       64 mV, where the switch leaks as much as 100 pA of light.
     - would fail its own rows
     - The low-bias mode is dropped.
     - none, not built
   * - 30
     - A range-1 row comparing the model with the transistors within 2 counts
       at 100 pA asks for 0.1 % of Δt, which the model cannot give.
     - a row that cannot pass
     - The prescaler is checked against its own run's Δt.
     - step 5 (range_code), not built
   * - 31
     - In lit sleep with the switch closed, pd fell to about −0.45 V, so the
       switch's gate oxide saw about 1.7 V. The swap fault patched
       lipwmfront's SPICE alone, which moves nothing once the channel is
       drawn.
     - reliability, and a fault that would not be caught
     - In sleep vc is clamped to vss, so pd sits near 0 V through the closed
       switch. Circuit faults in lipwmfront will patch its layout script too.
     - sleep bench (switch_gate_max_mv); swap_rst_boost in step 5

Review of step 4's analog landing
---------------------------------

The landing of the analog repairs and sleep was then read and run: CI from a
fresh clone, the rows from its values, and trial runs of a regenerative
detector on a copy of the channel (schematic, three corners). Each finding
was fixed in the plan, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - trip_edge was judged in the transfer bench, whose steps follow about
       1 mV of pd (11 us at 100 pA). It steps over a snap of nanoseconds and
       prints its own step as the rise (2,088 ns with a working Schmitt
       stage). Regeneration fed into vc gave the noise bench a tripped
       operating point, and a detector latched until reset fired on the
       glitch between edges 0 and 1 and never cleared.
     - the edge row could not be judged
     - Regeneration stays inside the detector after out1, never feeds vc and
       never latches. trip_edge is judged in a short edge bench that ramps
       pd by a source at the slopes of 100 pA and 10 pA with short steps
       across the edge.
     - edge bench (trip_edge, every corner). A Schmitt detector met it on the
       extracted core (3.7 ns worst, design notes) but was withdrawn because
       the benches that follow pd could not run it, so trip_edge and the
       fault with the feedback left out stay pending
   * - 33
     - The planned holder of the switch's middle node (about 0.5 V from 1 to
       2 nA) cannot hold at bright light: at 2 uA pd falls about 0.5 V below
       vss once the switch opens, and bright light read as dark.
     - broke bright_overrange
     - The pull-up to vdda stays. It keeps the middle node above pd's reset
       level, which is all finding 26 needs. No holder is built.
     - bright_overrange, bright_timeout and linearity_hot_mismatch
   * - 34
     - The model's levels deck swept pd upward and read trip. With
       hysteresis after out1 that finds the release level, its fine sweep
       can start on the wrong branch, and trip is bistable for .op and
       .noise.
     - would stop rows 5 and 7 once a Schmitt stage lands
     - The levels deck sweeps pd downward, starts its fine sweep above the
       hysteresis band and takes the noise at out1.
     - model bench at every corner (model_codes, model_time)
   * - 35
     - "Limits of use" in the datasheet gave over-range a code of 9 or 10, but
       the count lags edge 0 by two clocks and stops at 7 or 8.
     - false text
     - Now 7 or 8.
     - no requirement sets it
