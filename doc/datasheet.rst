================================================
Quadrature upconverter for LTE, 782 MHz, SG13G2
================================================

1 Description
=============

The upconverter translates baseband I and Q to 782 MHz and drives the 100 Ω
differential input of an off-chip power amplifier through a centre-tapped
balun. It is built of sg13_lv devices at 1.2 V on IHP SG13G2. A
divide-by-three LO generator turns quadrature 3xLO clocks into four 33 %
phases and a gap pulse for each path. During the gap a dump pair carries the
transconductor current into both loads equally, so each quad sees a
three-level drive with no third harmonic, and CIM3 is met without a 3LO
filter. The output is I·cos(ωt) − Q·sin(ωt), so a baseband with I = cos(bt)
and Q = +sin(bt) comes out on the upper sideband.

.. code-block:: text

   bbi_p/n ─▶ gm I ─▶ quad I + dump I ─┐
                                       ├─▶ rsil loads ─▶ out_driver ─▶ rf_p/n ─▶ balun ─▶ 100 Ω
   bbq_p/n ─▶ gm Q ─▶ quad Q + dump Q ─┘
   ck3i_p/n, ck3q_p/n ─▶ lo_gen ─▶ lo_ip lo_in gap_i, lo_qp lo_qn gap_q
   bias ─▶ driver tails and gate bias, vcm

The transconductors are degenerated with rsil, and the core current is set by
a loop in the bias block as a voltage over a replica's rsil, so the load drop
tracks the loads. The output driver is a degenerated open-drain pair biased
from a reference device of its own length and current density. The mixer core
is drawn common-centroid and every figure of the core below comes from its
extraction.

2 Pins
======

The pins of the upconverter subcircuit are as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Type
     - Function
   * - bbi_p, bbi_n
     - Input
     - Baseband I, differential, at the common mode of vcm
   * - bbq_p, bbq_n
     - Input
     - Baseband Q, differential, at the common mode of vcm
   * - vcm
     - Output
     - Baseband common mode for the baseband source, from the bias block
   * - ck3i_p, ck3i_n
     - Input
     - 3xLO clock of path I (2.346 GHz), differential, full swing
   * - ck3q_p, ck3q_n
     - Input
     - 3xLO clock of path Q, a quarter 3xLO period after ck3i
   * - rf_p, rf_n
     - Output
     - Open drains of the output driver, to the balun's primary
   * - vdd
     - Supply
     - 1.08 to 1.32 V
   * - vss
     - Ground
     - Ground and substrate

3 Operating conditions
======================

Every figure of this datasheet holds over the following conditions, which the
sign-off corners span.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - −40
     - 27
     - 85
     - °C
   * - LO frequency
     -
     - 782
     -
     - MHz
   * - Baseband source resistance, per pin
     -
     - 50
     -
     - Ω
   * - Load, differential, through the balun (Q of 20)
     -
     - 100
     -
     - Ω

The sign-off corners are tt (27 °C, 1.20 V), ss_m40C_1v08, sf_85C_1v08,
ff_85C_1v32 and ff_m40C_1v32, with the kit's worst-case passives at the slow
corners and best-case passives at the fast ones.

@@CHARACTERISTICS@@
