Design review
=============

The plan was reviewed before design work, and again later against the specification. Each finding below was worked as a concrete case. The table gives the case, its severity, the fix in the design and the bench or run that covers it. Rows marked *model* depend on the model of errors and noise, which is not built yet and stands on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A full-span sine asks for more than one reference charge a frame, because CREF equalled the span and the trim leaves up to half a unit. The integrator clips.
     - high
     - Headroom capacitors CO (with the sensor plate) and CHR (with CREF under FB). The density is (dC + CO) / (CREF + CHR), which is 0.5 at 0.15 pF.
     - ``loop`` (density at 0.15 pF), *model* (sndr)
   * - 2
     - The chop swap and the opening of P1 fell on one clock edge. An output swap with SNS still connected returns a charge proportional to the integrator state.
     - high
     - A whole clock separates the chop swap from both transfers (P1 opens after clock 14, CHOP moves in clock 0, P2 closes in clock 2).
     - ``logic`` (asserted gaps), ``loop``
   * - 3
     - An 8 fF unit shrinks 19% at cap low, and 127 of them no longer span the baseline. A code found at one corner and reused at another leaves up to 15% of full scale.
     - high
     - Larger unit, and every bench searches its own code at its own corner and mismatch sample. The unit was raised again by the second review (case 2 below).
     - ``loop``, ``trim_span``, *model* (baseline_trimmed)
   * - 4
     - The input common mode floats, so the differential feedback factor is 0.6 to 1.0, not 0.2. An OTA compensated for 0.2 keeps 15 degrees in reset.
     - medium
     - The OTA is compensated for a feedback factor of 1 with a nulling resistor in series with each Miller capacitor. The sequencer holds P1 and P2 open during reset.
     - ``ota_ac`` (worst of three states), ``logic``
   * - 5
     - After reset the summing nodes, the sense node and the OTA gates float in common mode, and junction leakage walks them out of the input range in about an hour.
     - high
     - Keeper capacitors switched between VCM and the summing nodes while SNS floats. They move only common-mode charge.
     - ``loop_leak`` (summing-node common mode with 1 nA drawn from each node)
   * - 6
     - The integrator leak and the 12.6 pF sense node leave about 82.7 dB of SNDR at ff_hot with an OTA that just meets 70 dB.
     - high
     - The OTA is designed for 76 dB at every corner, CINT is raised (to 25 pF after the second review), and the model takes gain, noise and offset from each corner.
     - ``ota_ac`` (gain_db at every corner), *model* (sndr)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input common mode floats, so a plate charge Q also lifts both summing nodes. With CINT of 5 pF only 2 CINT / (2 CINT + C_SNS) = 0.44 of Q is integrated in a half frame, and the input-referred kT/C noise rises by 1 / sqrt(0.44).
     - high
     - CINT is 25 pF a side. The transfer bench measures a share of 0.818 at tt (0.454 with 5 pF). The share enters the model's charge equation and noise budget when the model is built.
     - ``transfer`` (share of the plate charge integrated in one half frame), *model*
   * - 2
     - The bench sensor was made of kit capacitors that shrink with the on-chip ones, which hid a short trim range and loop overload at cap low. A real 5.5 pF baseline against a 4.5 pF CR needs 1.0 pF of trim there.
     - high
     - The bench sensor is sized at every corner from the kit's MIM parameters, so it holds its stated value. The trim unit is 2.065 um (8.0 fF at cap low, so 127 units span 1.016 pF, and 11.9 fF at cap high, where half a unit is 1.98% of full scale). CO and CHR are 0.3 and 0.6 pF plates, so the span maps to densities of 0.33 to 0.67 at tt and 0.15 pF gives 0.52 at cap low and 0.48 at cap high.
     - ``trim_span``, ``loop`` at every corner, *model* (baseline_trimmed)
   * - 3
     - While rst_n is low, P1 and P2 are open and nothing defines the sense node. Leakage takes it to a rail, and the first P2 then dumps about nine reference charges into the integrator.
     - high
     - A switch in the excitation block ties SNS to VCM while RSTI is asserted. The sequencer asserts RSTI for as long as rst_n is low and for two frames after.
     - ``reset_sense`` (SNS against VCM at the end of reset, from either rail)
