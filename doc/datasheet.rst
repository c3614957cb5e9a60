lipwmfront datasheet
====================

lipwmfront is one channel of a light-to-time front end for the photodiode of a
wearable fluorescence patch, on IHP SG13G2 sg13_lv devices at 1.2 V. It turns
a diode current of 100 pA to 10 nA into a pulse width and a 16-bit code at
8 MHz. The analog channel (lipwmfront, in spice/) and its controller
(lpw_control, in rtl/) are delivered together, and lpw_core, the part of the
channel that carries the photodiode node, is drawn.

How it works
------------

.. code-block:: text

                 vdda                                    clk (8 MHz), rst_n, start
                  |                                               |
     ibias --> lpw_mirror --- detector bias ---> lpw_detector --trip--> lpw_control --> code[15:0], valid,
                  |  I_INT, or I_RST while boost        ^                   |           timeout, overrange, pw
                  v                                     |                   |
     pd --+--- lpw_switch (rst) ---+--------- vc -------+        lpw_driver <-- rst_sw, boost_sw, sleep
          |                        |                               |
          +-- gate  lpw_sense  drain                               +--> rst, boost, sleep (both polarities)
                    source = vss

In reset the switch ties the photodiode node pd to vc, the drain of the
sensing transistor, so the transistor is diode-connected and pd settles at its
gate-source voltage for the reset current I_RST. The mirror then drops to the
integration current I_INT, one mirror unit against the 33 of I_RST. The
photocurrent discharges pd, and once pd has fallen by n·UT·ln(33), about
120 mV, the sensing transistor can no longer sink I_INT. vc then rises and the
detector trips. The swing is set by a ratio of currents, so the threshold of
the sensing transistor and the absolute gain of the mirror cancel, and the
conversion time is the trip charge (about 120 fC) over the diode current. At
1 nA a conversion takes about 120 us, so the code is about 967.

The order of the two control edges matters. The switch opens first, and the
I_RST legs turn off one clock (125 ns) later. If the current dropped first, pd
would follow the diode-connected transistor down to its I_INT voltage and the
swing would be lost.

The I_RST legs draw about 1.7 uA, so they are on only for the last 5 us of the
16 us reset (the boost window). The switch closes first, pd settles at its
I_INT level, and the legs then lift it to its reset level. Turning the legs on
kicks the mirror's gate line, which recovers with a time constant of about
1.7 to 1.9 us, so what is left of the kick at the end of the reset is the same
in every conversion.

Between conversions the channel sleeps. The mirror carries nothing, the
switch stays closed and vc is tied to vss, so pd sits near 0 V and the
channel draws only leakage. lpw_control puts the channel to sleep when start
is low at the end of a conversion, and wakes it when start rises. The wake
lasts 20 us, long enough for the mirror's gate line to settle from vdda, and
the reset and the conversion follow. A patch that takes ten readings a second
then averages about 1 nA from vdda at 1 nA of light at typical.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - block
     - direction
     - description
   * - vdda, vss
     - lipwmfront
     - supply
     - 1.2 V analog supply (1.08 to 1.32 V) and ground
   * - pd
     - lipwmfront
     - analog
     - photodiode cathode, anode on vss
   * - ibias
     - lipwmfront
     - analog
     - reference current of 50 nA, sunk by the system
   * - rst_sw, boost_sw
     - lipwmfront
     - input
     - from lpw_control, vddd levels
   * - sleep
     - lipwmfront
     - input
     - from lpw_control, vddd level; high cuts the channel to leakage and
       forces the reset
   * - trip
     - lipwmfront
     - output
     - detector output to lpw_control, vdda levels
   * - vddd
     - lpw_control
     - supply
     - 1.2 V logic supply, equal to vdda
   * - clk
     - lpw_control
     - input
     - 8 MHz clock
   * - rst_n
     - lpw_control
     - input
     - asynchronous reset, active low, released through two flops; the
       channel sleeps while it is low
   * - start
     - lpw_control
     - input
     - conversions follow one another while high; low at the end of a
       conversion puts the channel to sleep; from the clk domain
   * - sleep
     - lpw_control
     - output
     - to lipwmfront; high at power-up, while rst_n is low and between
       conversions when start is low
   * - code[15:0]
     - lpw_control
     - output
     - count of the last conversion, held from valid until the next
       conversion's edge 0, and the running count while pw is high
   * - valid
     - lpw_control
     - output
     - one-clock strobe when the count stops
   * - clk_req
     - lpw_control
     - output
     - high from the rise of start until the clock after valid; the system
       may stop clk while it is low
   * - timeout
     - lpw_control
     - output
     - under-range flag: the count reached 65,535
   * - overrange
     - lpw_control
     - output
     - over-range flag: trip was already high when the samples began to count
   * - pw
     - lpw_control
     - output
     - pulse width, high from the opening of the switch to the captured trip

lpw_core has two pins for the photodiode node, pd (the switch) and pd_gate
(the sense gate). lipwmfront joins them, and a testbench can break the reset
loop there.

Timing
------

Edges are counted from the clock edge at which rst_sw falls (edge 0).

.. list-table::
   :header-rows: 1

   * - event
     - clock edge
     - time at 8 MHz
   * - wake after start rises: sleep low, rst_sw high
     - 160 clocks before the reset (WAKE_CYCLES)
     - 20 us
   * - reset, rst_sw high
     - 128 clocks before edge 0 (RESET_CYCLES)
     - 16 us
   * - boost window, boost_sw high
     - 40 clocks before edge 0 (BOOST_CYCLES)
     - 5 us
   * - rst_sw falls, count cleared, pw rises
     - 0
     - 0
   * - boost_sw falls
     - 1
     - 125 ns
   * - count advances, from 1
     - 3 and every edge after
     - 375 ns
   * - first synchronised trip sample that is used
     - 9
     - 1.125 us
   * - capture armed
     - after two low samples in a row
     -
   * - capture: count stops, valid for one clock, pw falls, reset begins
     - first high sample after arming
     - Δt plus 1 to 2 clocks
   * - over-range: count stops at 7 or 8 with overrange set
     - second high sample in a row before arming
     - 1.25 us or later
   * - timeout: count stops at 65,535 with timeout set
     - 65,537
     - 8.19 ms

trip passes a two-flop synchroniser, which takes one to two clocks to pass
the rise on. The count therefore starts two clocks after edge 0, so that
code = floor(Δt × 8 MHz), where Δt runs from the fall of rst_sw to the rise
of trip. For a trip 120.9 us after edge 0 the code is 967. Samples before
edge 9 are ignored because vc glitches between edges 0 and 1 and the
synchroniser still holds values from the reset. After arming,
the first high sample is the capture, so a glitch on trip at that time ends
the conversion early. rst_n puts the channel to sleep at once (sleep and
rst_sw high, boost_sw low).

clk must run from the rise of start until the result is out, which clk_req
tells the system. clk_req rises with start, without a clock, and falls one
clock after valid when start is low by then. While clk_req is low the
controller is asleep and clk may stop. With start held high conversions
follow one another and clk_req stays high. A clock that stops during a
conversion does not stop the photocurrent, so the count comes out short and
still looks plausible. In the same way, rst_n must hold until
vdda and the reference current have settled, because a conversion started on
an unsettled mirror gives a plausible but wrong code.

Controller power
----------------

lpw_control runs on clock gates (the kit's sg13g2_lgcp_1), so a flop sees
the clock only when it has something to do. In a conversion the trip
synchroniser and the counter's two lowest bits run at 8 MHz, and each higher
stage of the counter (3, 3 and 8 bits) is clocked on the carry of the stages
below it. The control flops are clocked on events alone (the wake's and the
reset's ends, the edges of the boost window, the samples until the capture
is armed, and the result). Through the wake and the reset only the timer's
three low bits run at 8 MHz. Asleep nothing is clocked, and clk_req lets the
system stop clk altogether. The stopped counter holds the code, so there is
no code register.

The flow bench gives the energy of one wake, reset and conversion from the
routed netlist of the stock OpenROAD flow. It simulates the netlist in Icarus
with the channel's model on trip, with the clock running only while clk_req is
high, and reads that activity into OpenSTA's report_power at the typical
library. The figures are under "Sleep and power" below.

Reset switch
------------

The switch is two NMOS devices in series at W/L = 0.5/0.13 um, with a PMOS
that pulls their middle node to vdda while they are off. The device on the pd
side then sees its own source at V(pd) and its gate at 0 V, so its leakage
into pd falls as exp(−V(pd)/UT). The length is the kit's minimum because in
sg13_lv the threshold peaks at short lengths, so a longer switch leaks more.
The table under "Switch leakage against length" below shows this for the
device alone at ff_1p32v_70c, with its source at pd's trip level. The
leakage falls steeply as pd rises above the trip level, so over a whole
conversion it averages about a quarter of its value at the trip. In the
run named under "Results", I·Δt at ff_1p32v_70c is 137.0 fC at 100 pA
against 135.4 fC at 316 pA, 1.2 % more, most of it from this leakage.

Detector
--------

The detector is two inverters from vc to trip. The first is starved by one
mirror unit (about 50 nA) and trips near 0.25 V at typical, just above vc's
resting level. The second is starved on its NMOS side by a 0.15/4 um device,
so it passes a few microamps at most while its input crosses mid-rail. While
rst is high (in reset and asleep) a footer opens the first stage and a small
PMOS pulls its output to vdda, so trip is low and no stage idles at mid-rail
while vc sits at its threshold before the boost window.

The detector has no regeneration. Its edge follows the slope of vc, so trip
takes microseconds to rise at 100 pA and tens of microseconds at 10 pA, far
outside the 10 ns of the project's row (trip_edge under "Results" and the
edge bench under "Detector edge"). The input of lpw_control's synchroniser
sees a slow edge. The two flops resolve it, but a logic block of the system
that reads trip directly must not. While out1 crawls through mid-rail the
second stage conducts up to a few microamps, which the edge bench gives as
the charge per crossing.

Sleep
-----

Asleep, the ibias pin is cut from the mirror's gate line and clamped to vss
by an NMOS that is on, and the gate line is pulled to vdda. A reference that
keeps sinking its 50 nA then draws it from vss through the clamp, and the pin
sits a few mV below vss. The sleep figures below are taken that way, but the
system should turn its reference off in sleep. That saves the reference's own
current, and the wake figures were taken with the reference restarted with
the wake. vc is tied to vss and the switch stays closed, so pd sits near 0 V
even when lit, and no gate oxide of the switch sees more than vdda.

Limits of use
-------------

- ibias: only 50 nA was run. Other currents change I_INT, the detector's bias
  and the reset time constants together and are not characterised.
- Under-range: below about 15 pA at typical a conversion outlasts the 16-bit
  counter, and the code reads 65,535 with timeout set. It is an under-range
  flag, not a dark detector, because at 70 °C the dark current alone
  (41.5 pA) converts in about 3.3 ms (135 fC over 41.5 pA).
- Over-range: above about 150 nA the detector trips before edge 9, and the
  conversion ends with overrange set and a code of 7 or 8. Above I_RST
  (about 1.7 uA, given per corner in the model's table) the reset cannot hold
  pd up, and the same flag reports it. The bright bench runs one such
  conversion at 2 uA on transistors.
- Temperature: the trip charge rises with temperature, about +0.25 %/K at
  typical process and supply (121.1 fC at 27 °C in the signed-off run at
  3a61434 against 133.8 fC at 70 °C in the crossings of the extracted core at
  a0bc9e1, before this step's changes). The code of a given light therefore
  moves with temperature, and a system that needs absolute light must trim it.
- The photodiode is taken as 1 pF. The trip charge scales with the
  capacitance on pd, and every figure below assumes that value.

.. generated results: begin

.. Written by scripts/datasheet.py (make datasheet); do not edit by hand.

Results
-------

The extracted figures come from `make signoff` at commit d71a915, in which signoff simulated the extracted layout of lpw_core (Magic's capacitance extraction) with the schematic of lpw_driver. signoff labels these figures "schematic" in its own tables, because lpw_driver is in every bench. The schematic figures come from `make schematic-run` at commit d71a915, the same benches on the schematic of lpw_core. The model's figures come from the model bench of the extracted run.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - limit
     - tt (schematic / extracted)
     - ss_1p08v_0c (schematic / extracted)
     - ff_1p32v_70c (schematic / extracted)
   * - trip_charge
     - fC
     - ≥ 80 and ≤ 160
     - 121.3 / 121.7
     - – / –
     - – / –
   * - linearity
     - %
     - ≤ 5
     - 2.776 / 3.396
     - 2.791 / 3.405
     - 2.381 / 2.917
   * - swing_match
     - 
     - ≤ 0.02
     - 0.008283 / 0.007594
     - – / –
     - – / –
   * - noise
     - uV
     - ≤ 500
     - 129.3 / 127.6
     - 103.9 / 103.5
     - 158.2 / 156.2
   * - model_codes
     - counts
     - ≤ 2
     - 0 / 0
     - 0 / 1
     - 1 / 1
   * - supply_current
     - nA
     - ≤ 1000
     - 193.6 / 192.8
     - – / –
     - – / –
   * - model_time
     - %
     - ≤ 3
     - 0.3684 / 0.4685
     - 0.3758 / 0.4519
     - 0.2819 / 0.3689
   * - convert_typical
     - counts
     - ≥ 640 and ≤ 1280
     - 975 / 978
     - – / –
     - – / –
   * - convert
     - counts
     - ≥ 48 and ≤ 200
     - 99 / 100
     - 86 / 86
     - 110 / 111
   * - reset_stability
     - deg
     - ≥ 60
     - 94.1 / 93.52
     - 84 / 81.36
     - 95.79 / 95.52
   * - logic_bench
     - 
     - ≤ 0
     - 0 / 0
     - – / –
     - – / –
   * - logic_reset
     - 
     - ≤ 0
     - 0 / 0
     - – / –
     - – / –
   * - flow_setup
     - ns
     - ≥ 0
     - 31.05 / 31.05
     - – / –
     - – / –
   * - flow_hold
     - ns
     - ≥ 0
     - 0.1144 / 0.1144
     - – / –
     - – / –
   * - flow_routing
     - 
     - ≤ 0
     - 0 / 0
     - – / –
     - – / –
   * - linearity_faint
     - %
     - ≤ 5
     - 0.9422 / 0.8736
     - – / –
     - – / –
   * - noise_low
     - uV
     - ≤ 300
     - 129.3 / 127.6
     - 103.9 / 103.5
     - 158.2 / 156.2
   * - sense_weak_inversion
     - 
     - ≥ 0.85
     - 0.9034 / 0.9034
     - 0.8738 / 0.8738
     - 0.9201 / 0.9201
   * - linearity_hot_mismatch
     - %
     - ≤ 5
     - – / –
     - – / –
     - 2.679 / 3.228
   * - trip_edge
     - ns
     - ≤ 10
     - 2.611e+04 / 2.61e+04
     - 9578 / 9581
     - 5.616e+04 / 5.607e+04
   * - controller_energy
     - pJ
     - ≤ 1000
     - 810.3 / 810.3
     - – / –
     - – / –
   * - controller_leakage
     - nW
     - ≤ 50
     - 42.77 / 42.77
     - – / –
     - – / –
   * - bright_overrange
     - 
     - ≥ 1
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - bright_timeout
     - 
     - ≤ 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - supply_1n_corners
     - nA
     - ≤ 250
     - 193.6 / 192.8
     - 189.8 / 189.1
     - 216.9 / 217.4
   * - supply_10n
     - nA
     - ≤ 1000
     - 505.9 / 501.1
     - 486.1 / 483.8
     - 553.2 / 555.4
   * - sleep_current
     - nA
     - ≤ 10
     - 0.8041 / 0.7984
     - 0.09163 / 0.09118
     - 9.932 / 9.887
   * - power_10sps_analog
     - nA
     - ≤ 2
     - 1.086 / 1.08
     - – / –
     - – / –
   * - code_linearity
     - %
     - ≥ -5 and ≤ 5
     - 1.538 / 2.249
     - 2.381 / 2.138
     - 1.289 / 1.928
   * - wake_first
     - %
     - ≥ -0.5 and ≤ 0.5
     - -0.0004919 / -0.0007356
     - -0.007042 / -0.003227
     - 0 / 7.341e-05

Sensing transistor
------------------

Operating point of lpw_sense alone, diode-connected, at the nominal I_INT (50 nA) and I_RST (1.65 uA), from the sense_op bench of the extracted run (the device is the same in both runs).

.. list-table::
   :header-rows: 1

   * - corner
     - V_GS at I_INT (mV)
     - V_GS at I_RST (mV)
     - g_m/I_D at I_INT (1/V)
     - g_m/I_D at I_RST (1/V)
     - ratio
   * - tt
     - 254.3
     - 374.5
     - 29.89
     - 27
     - 0.9034
   * - ss_1p08v_0c
     - 349.9
     - 452.9
     - 35.24
     - 30.8
     - 0.8738
   * - ff_1p32v_70c
     - 151
     - 287
     - 26.33
     - 24.23
     - 0.9201

Switch leakage against length
-----------------------------

Off current of one 0.5 um wide sg13_lv NMOS at ff_1p32v_70c, gate and bulk at 0 V, drain at vdda and source at pd's trip level (0.154 V), from `signoff sim signoff/lipwmfront.toml switch_leakage --corner ff_1p32v_70c` at commit d71a915.

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.13
     - 0.2
     - 0.3
     - 0.5
     - 1
     - 2
     - 4
   * - leakage (pA)
     - 6.61
     - 14.2
     - 24.3
     - 31.6
     - 29.1
     - 20.9
     - 13.3

Transfer and swing
------------------

.. image:: datasheet_transfer.png

I·Δt against the diode current. The lines are the model (`make transfer-curve`, transfer_curve.csv); below about 15 pA they are the model's Δt with the counter left out, because a conversion there outlasts the 16-bit counter. Each line starts at the dark current of its corner (41.5 pA at ff_1p32v_70c), because I includes it. The points are the transfer and faint benches of the extracted run.

.. image:: datasheet_swing.png

Swing of 40 mismatch samples at tt, extracted run: mean 121.9 mV, sigma 0.926 mV (0.759 % of the mean, untrimmed).

The model's codes of 1000 conversions at 1 nA at tt, with its noise at pd (`make histogram`, histogram_1n.csv), have a mean of 976.5 and a sigma of 1.2 counts, from 972 to 980.

Noise
-----

.. image:: datasheet_noise.png

The noise at pd is an estimate from .noise at the integration point (ngspice has no periodic noise analysis), with the reset kT/C from .noise at the reset point added. The worst corner is ff_1p32v_70c, at 156.2 uV rms from 1 Hz to 100 kHz; the plot is its spectrum at the integration point.

The photodiode's own shot noise belongs to the sensor and is not counted in that figure. Its dark current alone gives 90 uV rms at 27 °C and 580 uV at 70 °C from 1 Hz, on the 1 pF that the model's fit puts on pd at tt. Over one conversion the photocurrent's shot noise on the trip charge is sqrt(q·Q), 139 uV at pd, or 0.11 % of the code at any light level.

Detector edge
-------------

The edge bench of the extracted run drives pd with a source from 3 mV above the level where out1 crosses mid-rail, falling at the slope of 100 pA and then of 10 pA on 1 pF, after a short reset. The charge is what lpw_core draws from vdda above its value where out1 leaves vdda, up to trip's 90 % point, and its peak is also given up to trip's 10 % point. The hysteresis comes from the bench's held copy, swept down and then up. The clearing time is the channel bench's worst of its three conversions, from edge 1 to trip's last fall before edge 9 (0 where trip stayed low).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - trip 10-90 % rise at 100 pA (ns)
     - 2.67e+03
     - 1.05e+03
     - 5.65e+03
   * - trip 10-90 % rise at 10 pA (ns)
     - 2.61e+04
     - 9.58e+03
     - 5.61e+04
   * - charge per crossing at 100 pA (pC)
     - 6.39
     - 0.705
     - 19
   * - charge per crossing at 10 pA (pC)
     - 62.9
     - 6.55
     - 189
   * - peak current over the crossing at 100 pA (nA)
     - 1.85e+03
     - 364
     - 3.6e+03
   * - peak current before trip leaves vss, worse slope (nA)
     - 1.2e+03
     - 342
     - 1.36e+03
   * - hysteresis on vc (mV)
     - 0
     - 0
     - -0.0001
   * - hysteresis referred to pd (mV)
     - 0
     - 0
     - 0
   * - trip cleared after edge 1 (ns)
     - 70.8
     - 24.8
     - 179

Model against the transistors
-----------------------------

model/lpw_model.sv is fitted at each corner from block runs of the extracted lpw_core at 100 pA, 316 pA, 3.16 nA and 31.6 nA, an .op at the trip level and .noise, and never at 1 nA or 10 nA, so the comparison at those currents tests a prediction. The detector delay is measured from pd passing its DC trip level to trip and fitted as t_0 + k/sqrt(I/1 nA) with neither below zero. The noise is the reset kT/C and the integration noise over the detector's own noise band. Model bench of the extracted run:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - trip charge (fC)
     - 121.7
     - 104.7
     - 135.5
   * - swing (mV)
     - 121.6
     - 104.5
     - 135.3
   * - t_0 (ns)
     - 411
     - 396
     - 460.8
   * - k (ns at 1 nA)
     - 0
     - 63.94
     - 0
   * - I_leak at the trip level (pA)
     - -0.01083
     - -0.004244
     - 6.357
   * - I_leak over the ramp (pA)
     - -0.04391
     - -0.01473
     - 1.511
   * - noise at pd over the detector's band (uV rms)
     - 150.5
     - 123
     - 178.4
   * - integration part (uV rms)
     - 108.7
     - 91.89
     - 135.6
   * - reset part (uV rms)
     - 104.1
     - 81.69
     - 115.9
   * - detector's noise band (kHz)
     - 361.3
     - 368.4
     - 317.6
   * - I_RST (nA)
     - 1704
     - 1694
     - 1736
   * - worst residual of the delay fit (ns)
     - 100.1
     - 66.83
     - 59.14
   * - k without its bound (ns at 1 nA)
     - -69.58
     - 63.94
     - -31.16
   * - channel, first code at 10 nA
     - 100
     - 86
     - 111
   * - model, first code at 10 nA
     - 100
     - 87
     - 112
   * - channel, second code at 10 nA
     - 100
     - 86
     - 111
   * - model, second code at 10 nA
     - 100
     - 86
     - 111
   * - code error at 10 nA (counts)
     - 0
     - 1
     - 1
   * - channel, Δt at 1 nA (us)
     - 122.3
     - 105.4
     - 136.2
   * - model, Δt at 1 nA (us)
     - 121.8
     - 104.9
     - 135.7
   * - time error at 1 nA (%)
     - 0.4685
     - 0.4519
     - 0.3689

Sleep and power
---------------

Asleep, the channel draws only leakage from vdda. The sleep bench of the extracted run holds lipwmfront asleep under lpw_control with the bench's 50 nA reference still sinking, first in the dark and then at 10 nA, and then wakes it for two conversions at 1 nA with the reference stopped in sleep and restarted with the wake. Ten conversions a second are one wake, reset and conversion each, asleep for the rest of the 100 ms. The channel bench gives the mean vdda current of a continuous cycle, reset included.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - asleep, dark (nA)
     - 0.7984
     - 0.09118
     - 9.887
   * - asleep, 10 nA (nA)
     - 0.7982
     - 0.09083
     - 9.886
   * - switch's worst gate voltage asleep at 10 nA (mV)
     - 1200
     - 1080
     - 1320
   * - charge of a wake, reset and 1 nA conversion (pC)
     - 28.29
     - 24.45
     - 35.04
   * - mean current at ten conversions a second at 1 nA (nA)
     - 1.08
     - 0.3356
     - 10.22
   * - first conversion after a wake against the next (%)
     - -0.0007356
     - -0.003227
     - 7.341e-05
   * - mean current, continuous at 1 nA (nA)
     - 192.8
     - 189.1
     - 217.4
   * - mean current, continuous at 10 nA (nA)
     - 501.1
     - 483.8
     - 555.4

The analog energy of one conversion with its reset, in pJ, drawn from vdda while conversions follow one another; the controller's vddd is not counted. It comes from the two cycles of the channel bench (1 nA and 10 nA): while the channel integrates it draws a steady current, so the charge of a cycle is a line in its length, and the length grows as the trip charge (transfer, at 1 nA) over the current. A conversion after a wake adds the wake's charge, given above at 1 nA.

.. list-table::
   :header-rows: 1

   * - I (nA)
     - tt
     - ss_1p08v_0c
     - ff_1p32v_70c
   * - 0.1
     - 179
     - 131
     - 259
   * - 0.316
     - 67.4
     - 50.5
     - 95.5
   * - 1
     - 32.1
     - 24.8
     - 43.8
   * - 3.16
     - 20.9
     - 16.8
     - 27.4
   * - 10
     - 17.4
     - 14.2
     - 22.2

Energy of a conversion from a wake at typical, in pJ: one wake, reset and conversion, the analog channel from vdda (tt) and lpw_control from vddd (typical library), as a patch that sleeps between readings spends it. The controller's figures come from the flow bench, which simulates the routed netlist of lpw_control with the model at tt on its trip input, from the rise of start to the fall of clk_req, and reads the activity into OpenSTA's report_power. The analog figures are the table above plus what the sleep bench's wake adds at 1 nA. lpw_control leaks 42.8 nW at the typical library.

.. list-table::
   :header-rows: 1

   * - I (nA)
     - analog
     - lpw_control
     - sum
   * - 0.1
     - 181
     - 6.47e+03
     - 6.65e+03
   * - 1
     - 33.9
     - 810
     - 844
   * - 10
     - 19.3
     - 240
     - 259

At 10 readings a second at 1 nA the analog channel takes 1.3 nW from vdda and lpw_control 50.9 nW from vddd, most of it the controller's leakage, which flows whether the clock runs or not.

Over-range
----------

One conversion of lipwmfront with lpw_control at 2 uA (bright bench, extracted run):

.. list-table::
   :header-rows: 1

   * - corner
     - overrange
     - timeout
     - code
   * - tt
     - 1
     - 0
     - 7
   * - ss_1p08v_0c
     - 1
     - 0
     - 7
   * - ff_1p32v_70c
     - 1
     - 0
     - 7

Layout
------

.. image:: lpw_core_layout.png

lpw_core as drawn by layout/lpw_core.py (picture by layout/picture.py).

.. image:: lpw_control_layout.png

lpw_control after the stock OpenROAD flow (picture by flow/picture.py).

.. generated results: end
