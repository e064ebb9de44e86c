Noise of the blocks against the sizing terms
============================================

The output noise of ``ldo_1v8`` at 1 kHz comes from ``bgr`` and from the input
of ``error_amp``, both multiplied by the divider gain 1 + R5/R4, as in equation
(1) of "A Low-Noise Low Dropout Regulator in 0.18 µm CMOS" (section II). The
sizing code sums these terms from single-device ngspice runs and hand gains. We
simulate each block whole with ``.noise`` at tt, 27 °C, VIN 3.3 V, take the
contribution of every device and group the devices into the sizing code's
terms. We then run the ``reg`` deck of the whole tile again with the noise that
ngspice leaves out of the res_xhigh_po body.

Every figure here comes from the run recorded in
``designs/ldo_1v8/studies/noise_blocks.txt``::

   taskset -c 4,5 python3 designs/ldo_1v8/studies/noise_blocks.py > designs/ldo_1v8/studies/noise_blocks.txt

The run was made on commit 4ea1b81. Of the files the study reads, only
``signoff/ldo_1v8.toml`` differed from that commit, by the rows of the new
``bgr`` bench, which the ``reg`` runs do not use. The cells are the netlists in
``build/xschem/`` that ``make`` built from that commit's schematics.

Benches
-------

The study writes and runs its decks in ``build/work/h3/noise_blocks/``. They
are not part of CI.

- ``bgr``: the cell from ``build/xschem/`` with the kit at tt. VIN carries an
  AC value of 1 and is the noise input, and the output is VREF. IB1 and IB2
  end in sources at the gate voltages of the amplifier's bias diodes, so the
  copies stay in saturation. A1OUT and PG are joined as in the tile.
- ``error_amp``: REF at the sizing code's VREF, IB1 and IB2 from ideal
  2.5 µA sources, and the pass-gate capacitance on GATE. A behavioural source
  holds GATE near 2.3 V through a 1000 s low-pass on FB, so the loop is open
  at 1 kHz. A 0 V source in series with FB is the noise input.
- Tile: ``signoff sim signoff/ldo_1v8.toml reg --schematic --samples 0`` at
  all 18 corner points, then each point's deck and netlist run again with
  ngspice, once as drawn and once with the body generators described below.
  The copy as drawn must give signoff's figure within 0.1 %.

Every operating point is proved before its noise is used. The block decks
print their key nodes and currents, and the script stops when one lies outside
its window (25 to 30 mV for nodes, 10 % for currents, 20 % for the amplifier
gain). The tile runs must print ``regulating = 1``. A wrong root (VREF near
0.7 V, or a run that is not regulating) fails in both, and the tests hold that.

Per-device contributions appear in ngspice only when the noise line carries its
points-per-summary figure (``noise v(vref) vvin lin 1 1k 1k 1``). The script
checks that the device powers add up to ``onoise_spectrum`` within 1 %, and
fails on a device it cannot place in a term.

Terms at VOUT
-------------

Densities are in nV/√Hz at VOUT, that is the VREF noise or the noise referred
to FB times 1 + R5/R4 = 1.4713.

.. list-table::
   :header-rows: 1

   * - Term
     - Sizing
     - Simulated
     - Ratio
     - With body noise
     - Ratio
   * - A1 pair MA1 MA2
     - 123.6
     - 123.9
     - 1.00
     - 123.9
     - 1.00
   * - A1 load ML1 ML2
     - 37.5
     - 35.4
     - 0.94
     - 35.4
     - 0.94
   * - R1 thermal
     - 67.1
     - 9.8
     - 0.15
     - 67.3
     - 1.00
   * - R2 thermal
     - 41.3
     - 6.0
     - 0.14
     - 41.0
     - 0.99
   * - Q1 on Q4, branch A
     - 198.3
     - 197.9
     - 1.00
     - 197.9
     - 1.00
   * - Q2 on Q5, branch B
     - 117.2
     - 116.6
     - 0.99
     - 116.6
     - 0.99
   * - Q3
     - 80.2
     - 79.1
     - 0.99
     - 79.1
     - 0.99
   * - Copy MPR1 into R1 and Q2
     - 70.6
     - 71.7
     - 1.02
     - 71.7
     - 1.02
   * - Copy MPR2 into R2 and Q3
     - 62.5
     - 62.7
     - 1.00
     - 62.7
     - 1.00
   * - Copies MPQ1 MPQ4 MPQ5
     - 14.0
     - 14.0
     - 1.00
     - 14.0
     - 1.00
   * - EA pair MN1 MN2
     - 90.5
     - 87.0
     - 0.96
     - 87.0
     - 0.96
   * - EA load MP1 MP2
     - 49.2
     - 48.1
     - 0.98
     - 48.1
     - 0.98
   * - VOUT, both blocks and the divider term
     - 319.8
     - 308.8
     - 0.97
     - 318.5
     - 1.00

The divider term (15.3 nV/√Hz) is taken from the sizing code, because neither
block holds R4 and R5. Devices outside the sizing terms add less than
8 nV/√Hz each at VOUT. The amplifier gain from FB to GATE at 1 kHz is 78.5,
against 80.6 by hand from the sizing code's gm1, Rz, Cc and second-stage gain.

What differs and why
--------------------

Every term is within 0.7 to 1.3 of the sizing code except the thermal noise of
R1 and R2, which the simulation gives at 0.15 of the sizing figure.

The kit models a res_xhigh_po segment as two plain head resistors with a body
between them, and the body is a voltage-dependent resistance. ngspice builds
that body as a behavioural element, and behavioural elements carry no noise.
Only the heads are noisy, 2 × 26.6 Ω of the 2503 Ω of one R1 or R2 segment,
and √(53.1/2503) = 0.146 gives both ratios. The silicon resistor is noisy over
its whole length, so the sizing code is right and the simulator is low.

To put the noise back without changing a device, the study places a generator
beside every res_xhigh_po. It is a plain resistor shorted by a 0 V source, and
an F source copies its current across the kit resistor. The plain resistor is
total²/body of the kit values at the run's resistor corner, so the generator
adds exactly the body's thermal noise and carries no DC current. With it, R1 and
R2 agree within 1 % and no other term moves.

Two further points:

- The diode terms are pnp flicker noise (kf = 4.94e-11, af = 1.30 on the base
  current), not shot noise. The lower device of each stack carries nearly all
  of it (Q4 195 nV/√Hz, Q5 113 nV/√Hz at VOUT).
- MA1 and MA2 give 59.6 nV/√Hz each at VREF (``bgr_plain/bgr.log`` of the
  same run), so the factor √2 on the A1 pair holds.

The tile with the body noise
----------------------------

The ``reg`` bench measures ``noise_1k_nv`` with the same simulator, so it leaves
out the body noise of R1, R2, R4, R5, Rz and the start-up resistors. At its
worst point (ff, −40 °C, 5.0 V) the schematic gives 331.2 nV/√Hz:

.. list-table::
   :header-rows: 1

   * - Generators at ff, −40 °C, 5.0 V
     - noise_1k_nv (nV/√Hz)
     - Added, root sum of squares
   * - None, as signoff runs it
     - 331.2
     -
   * - Every res_xhigh_po
     - 337.8
     - 66.1
   * - R1 and R2 only
     - 337.5
     - 64.9
   * - Divider R4 R5 only
     - 331.5
     - 12.7
   * - Rz only
     - 331.2
     - 1.8
   * - Start-up resistors only
     - 331.2
     - 0.0

The missing body noise adds 66.1 nV/√Hz in root sum of squares and raises the
total from 331.2 to 337.8 nV/√Hz (2 %). R1 and R2 carry nearly all of it. The
addition grows with temperature and with the resistor corner, so the worst
point moves. Over the 18 points it is 66 to 102 nV/√Hz, and the worst total
with the body noise is 338.8 nV/√Hz at ff, 125 °C, 5.0 V (327.4 as drawn). The
sizing code, which counts the body, gives 331.2 at ff, −40 °C.

.. list-table::
   :header-rows: 1

   * - Row
     - Max
     - As drawn
     - With the body noise
   * - ``noise_1k``
     - 500
     - met, 331.2 at ff, −40 °C, 5.0 V
     - met, 338.8 at ff, 125 °C, 5.0 V
   * - ``noise_1k_stretch``
     - 250
     - missed, 331.2 at ff, −40 °C, 5.0 V
     - missed, 338.8 at ff, 125 °C, 5.0 V

The locked 500 nV/√Hz row is still met with 161 nV/√Hz to spare, and the
stretch row is missed by more. The generators use the body as ngspice gives it,
without the kit's documented temperature coefficient. In silicon the body is
about 17 % higher at −40 °C and 20 to 23 % lower at 125 °C, so the addition
would be about 8 % larger at −40 °C and 10 to 12 % smaller at 125 °C. By hand
from the table, the worst total stays near 339 nV/√Hz either way.

Not run
-------

The blocks were run at tt, 27 °C, VIN 3.3 V and 1 kHz only, and the tile at the
18 corner points at 1 kHz, nominal sample only. The extracted netlists were not
simulated.
