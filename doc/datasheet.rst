.. ----------------------------------------------------------------------
.. datasheet.rst    euclevelvco datasheet
.. ----------------------------------------------------------------------

==================================================
euclevelvco: amplitude-regulated 2.4 GHz LC VCO
==================================================

1. Description
==============

euclevelvco is an LC VCO for the 2.400 to 2.485 GHz band of a low-power
radio, in IHP SG13G2 at 1.2 V. A cross-coupled sg13_lv NMOS pair drives an
external 4 nH centre-tapped inductor. Two source followers rectify the tank
swing onto a hold capacitor, and a replica follower biased at the setpoint
gives the reference, so the follower threshold cancels. A five-transistor
OTA compares the two and drives the gate of the regulated tail leg beside a
fixed leg, which holds the differential peak amplitude near 300 mV at every
corner. MOS varactors tune within a band, a 3-bit cap_cmim bank selects the
band, and two buffers give a full-swing differential clock into 20 fF.

The blocks and the signals between them are shown in Figure 1. The pair,
the tail legs, the varactors and the bank are drawn as one cell, vco_core.

.. code-block:: text

                        vdd (centre tap, external inductor)
                                   |
          +-------------- tank inductor, 4 nH, Q 12 ---------------+
          |                                                          |
   tankp -+-----------------------------+--------------+------------+- tankn
          |                             |              |
          |  vco_core (drawn)       vco_detector   vco_buffer x2
   vtune ----> varactors  M1, M2       followers      |       |
   band[2:0] -> MIM bank  fixed leg <-- biasn <- ibias outp    outn
                          regulated     replica <- iset
                          leg <-- ctrl     det   rep
                                   ^        |     |
                                   +----- vco_ota -+

   Figure 1. Blocks of the top cell vco

2. Pins
=======

The pins of the top cell vco are listed in Table 1.

.. list-table:: Table 1. Pins
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - supply and ground
   * - tankp, tankn
     - inout
     - vdd +- 0.2 V
     - tank nodes, to the external inductor whose centre tap is on vdd
   * - vtune
     - input
     - 0.1 to 1.1 V
     - fine tuning, frequency rises with vtune
   * - band2, band1, band0
     - input
     - CMOS
     - bank code, band2 is the MSB; code 0 is the highest band
   * - iset
     - input
     - 20 uA
     - amplitude setpoint current, sunk to vss through rppd
   * - ibias
     - input
     - 10 uA
     - bias reference current into a diode-connected NMOS
   * - outp, outn
     - output
     - CMOS
     - buffered clocks in phase with tankp and tankn, each for 20 fF
