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
     pd --+--- lpw_switch (rst) ---+--------- vc -------+        lpw_driver <-- rst_sw, boost_sw
          |                        |                               |
          +-- gate  lpw_sense  drain                               +--> rst, boost (both polarities)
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
1 nA a conversion takes about 120 us, so the code is about 970.

The order of the two control edges matters. The switch opens first, and the
I_RST legs turn off one clock (125 ns) later. If the current dropped first, pd
would follow the diode-connected transistor down to its I_INT voltage and the
swing would be lost.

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
     - asynchronous reset, active low, released through two flops
   * - start
     - lpw_control
     - input
     - conversions follow one another while high; from the clk domain
   * - code[15:0]
     - lpw_control
     - output
     - count of the last conversion
   * - valid
     - lpw_control
     - output
     - one-clock strobe when code is loaded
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
   * - reset, rst_sw and boost_sw high
     - 128 clocks before edge 0 (RESET_CYCLES)
     - 16 us
   * - rst_sw falls, count starts at 0, pw rises
     - 0
     - 0
   * - boost_sw falls
     - 1
     - 125 ns
   * - first synchronised trip sample that is used
     - 9
     - 1.125 us
   * - capture armed
     - after two low samples in a row
     -
   * - capture: code loaded, valid for one clock, pw falls, reset begins
     - first high sample after arming
     - Δt plus 1 to 2 clocks
   * - over-range: code loaded with overrange set
     - second high sample in a row before arming
     - 1.25 us or later
   * - timeout: code 65,535 with timeout set
     - 65,535
     - 8.19 ms

trip passes a two-flop synchroniser, so the code exceeds Δt × 8 MHz by
between 1 and 2 counts, where Δt runs from the fall of rst_sw to the rise of
trip. Samples before edge 9 are ignored because vc glitches between edges 0
and 1 and the synchroniser still holds values from the reset. After arming,
the first high sample is the capture, so a glitch on trip at that time ends
the conversion early. rst_n puts the front end into reset (rst_sw and
boost_sw high) at once.

Reset switch
------------

The switch is two NMOS devices in series at W/L = 0.5/0.13 um, with a PMOS
that pulls their middle node to vdda while they are off. The device on the pd
side then sees its own source at V(pd) and its gate at 0 V, so its leakage
into pd falls as exp(−V(pd)/UT). The length is the kit's minimum because in
sg13_lv the threshold peaks at short lengths, so a longer switch leaks more,
as the table of the generated results shows for the device alone at
ff_1p32v_70c with its source at pd's trip level. A net current of a few
picoamps at the trip costs about a fifth of its share of the transfer at
100 pA.

Limits of use
-------------

- ibias: only 50 nA was run. Other currents change I_INT, the detector's bias
  and the reset time constants together and are not characterised.
- Under-range: below about 15 pA at typical a conversion outlasts the 16-bit
  counter, and the code reads 65,535 with timeout set. It is an under-range
  flag, not a dark detector, because at 70 °C the dark current alone (about
  41 pA) converts in about 3 ms.
- Over-range: above about 150 nA the detector trips before edge 9, and the
  conversion ends with overrange set and a code near 9. Above I_RST (about
  1.6 uA) the reset cannot hold pd up, and the same flag reports it. The
  bright bench runs one such conversion at 2 uA on transistors.
- The photodiode is taken as 1 pF. The trip charge scales with the
  capacitance on pd, and every figure below assumes that value.

.. generated results: begin

.. generated results: end
