Design review
=============

``ldo_1v8`` is a low-noise 1.8 V regulator tile for SKY130 that sits beside
digital cores. It runs from VIN of 2.5 to 5.0 V, supplies 0 to 20 mA and is
stable with an off-chip ceramic capacitor of 0.47 to 2.2 µF. VIN reaches 5 V,
so every device is a thick-oxide 5 V type, and every device is drawn by Medlane
from the design rules. The tile contains three blocks:

- ``bgr``, a stacked-diode bandgap after "A Low-Noise Low Dropout Regulator in
  0.18 µm CMOS" (section II), which gives VREF near 1.25 V.
- ``error_amp``, a two-stage Miller amplifier with Rz in series with Cc, so the
  loop sees a proportional-integral controller and the output pole is dominant.
- ``pass_array``, about 120 pfet_g5v0d10v5 fingers of 10 µm at L = 0.5 µm, with
  the divider R5/R4 that sets VOUT from VREF.

Review of the plan
------------------

The review of the plan took place once, before any design work. It looked for
three kinds of failure: normal operation, limits and mode changes, and the
budgets. Concrete cases were worked with a nodal small-signal model of the loop
and with single-device ngspice runs on the kit's models. Thirteen findings
reduce to the eight in the table, and every fix was checked against the kit
before the plan was changed.

Two facts from the kit shape several findings:

- The kit gives res_xhigh_po a tc1 of −1.47e-3 − 5e-7·Rs, but ngspice drops it
  on the behavioural body, and a 0.35 × 35 µm resistor reads 257.9 kΩ at −40,
  27 and 125 °C. Findings 1 and 3 therefore hold in silicon but show only in
  part in simulation. We design for the documented coefficient and repeat the
  loop and Iq checks in a study bench whose resistors carry it.
- A 100/4 nfet_g5v0d10v5 at 2 µA has gm/Id of 19.2 /V.

The pass finger current (356 µA at ss, 125 °C with the gate at 0.3 V) was
checked twice. Load regulation (about 0.01 % with the Kelvin sense), the phase
margin at the highest crossover (above 79°), VOUT accuracy, the headroom of both
tails and convergence with the divider tap open were worked and found sound.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 27 20 16

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - State
   * - 1
     - Phase margin at light load (ff, 125 °C, 0.1 mA, 2.2 µF) is only 40 to
       41° in the model. The Rz·Cc zero rises with the resistor and MIM
       corners. The plan assumed gm/Id of 27 /V and gm_pass of 4.3 mS at
       0.1 mA, where the kit gives about 19 /V (n ≈ 2) and 2.4 mS.
     - high
     - We place the zero near 1.8 kHz at tt, 27 °C (Cc of 60 to 75 pF with Rz
       near 1.2 MΩ). The EA tail copies the VT/R current, so gm1·Rz stays
       nearly constant. The sizing code computes the window at ff/125 °C and
       ss/−40 °C from kit gm/Id and corners. The model then gives 68° as
       simulated and 58° with the silicon resistor drift.
     - ``loop`` pm_deg at ff and tt, 125 °C, 0.1 mA, 2.2 µF with
       ``signoff sim --schematic``. A sizing unit test that requires the zero
       below 0.7 times the lowest crossover and compares the gm/Id of each
       device with one ngspice operating point.
     - To be written with the sizing code and the ``loop`` bench, order of
       work step 2.
   * - 2
     - CI overruns 60 minutes on two cores. The first lock meant about 390
       clean and 90 fault runs, each spending about 7 s loading the kit's
       corner section (58 core-minutes of loading), and the estimate assumed
       eight cores.
     - high
     - Benches with common conditions share one deck (``reg`` for dc, PSRR
       and noise, ``tran`` for the load step and start-up). Monte Carlo runs
       only at VIN = 2.5 V with 40 samples at each temperature (120 runs). The
       budget is kept in measured core-minutes.
     - ``.ci/run`` timed on two cores (``taskset -c 0,1``) whenever runs are
       added, with the elapsed time of each group printed. One timed run of
       each bench on the extracted tile, entered in the budget table of the
       README.
     - ``.ci/run`` prints the time of each group now. The pinned timing
       starts with the benches of order of work step 2, and the runs on the
       extracted tile follow at step 4.
   * - 3
     - Iq at ff, 125 °C, 5 V and no load is about 240 µA instead of 172 µA,
       because the VT/R currents double with the low resistor corner and the
       resistor drift. A larger divider, the plan's remedy for the no-load
       margin, would raise Iq to 330 to 390 µA.
     - medium
     - The no-load margin comes from the zero placement instead. The divider
       draws about 60 µA at 27 °C. The Iq budget scales the bias copies by 2.0
       and the divider by 1.5 at ff/125 °C, which gives 246 µA.
     - ``reg`` iq_ua and ``loop`` pm_noload_deg at ff/125 °C/5.0 V and at
       ss/−40 °C from one sizing. The resistor-drift study outside CI.
     - ``reg`` iq_ua run on the schematic with ``signoff sim
       signoff/ldo_1v8.toml reg --schematic --samples 0`` (commit 4ea1b81):
       212.4 µA at ff/125 °C/5.0 V, the worst of the 18 points, against
       259.8 µA that the sizing code gives with the kit's documented
       coefficient. That estimate is above the 246 µA of the plan's budget,
       because the res_xhigh_po divider carries the resistor drift too, and
       it stays below the 300 µA row. At tt/27 °C the run gives 149.7 µA
       (2.5 V) and 150.5 µA (5.0 V) against the sizing code's 147.8 µA at
       3.3 V. The ``loop`` bench and the resistor-drift study are not written
       yet.
   * - 4
     - The Miller and input-pair faults patched only the sizing and the
       schematic. Signoff judges the netlist extracted from the GDS of the
       copy, which stays clean unless it is rebuilt, so the pm and noise rows
       keep passing and neither fault can be caught.
     - high
     - The tile generator reads ``sizing.json``. Each spec fault patches
       ``sizing.py`` and has a ``build`` that remakes the sizing and the tile.
       One extraction per fault is counted in the CI budget.
     - The ``[[fault]]`` entries, and a pytest that a patched sizing changes
       the MIM area and the pair gate area in the built GDS.
     - To be written with the tile layout and its faults, order of work
       step 4.
   * - 5
     - Noise at 1 kHz (tt, 27 °C). The EA pair of 500 µm² per side gives
       58 nV/√Hz rather than 120 and carries about 10 % of the noise power.
       R1 thermal noise (111 nV/√Hz at VOUT), R2 (61), diode shot noise (62)
       and the mirror copies were missing, and the √2 of the A1 pair was
       dropped. The clean total of 230 to 320 nV/√Hz misses the stretch row.
       With the pair cut to 1/8 the total stays near 320 to 400 nV/√Hz, so
       the planted pair fault would pass the 500 nV/√Hz row.
     - high
     - The sizing code sums every term from device data and prints the EA
       share and the faulted total. The A1 pair grows to about 2000 µm² per
       side, and the stretch row gets more bandgap current. Pair areas are set
       on their own merits. A fault that still passes is listed as a miss with
       its figure, and the design is not made noisier to catch it.
     - ``.noise`` of the ``bgr`` and ``error_amp`` schematics, with the
       contribution of each device compared with the sizing terms. The pair
       fault run with ``signoff sim --schematic`` before layout.
     - The sizing code sums every term. ``doc/noise_study.rst`` runs
       ``.noise`` of ``bgr`` and ``error_amp`` at tt/27 °C (commit 4ea1b81).
       Every sizing term lies within 0.94 to 1.02 of its devices' simulated
       contribution, except R1 and R2 thermal noise (0.15), because ngspice
       gives the res_xhigh_po body no noise. With that noise added as bench
       generators the two agree within 1 %, and the tile's worst ``reg``
       figure rises from 331.2 to 338.8 nV/√Hz, which is listed as a miss of
       the bench. The pair-eighth copy
       (``designs/ldo_1v8/studies/pair_eighth.sh`` at commit 22aac76) gives 354.8 to 415.8 nV/√Hz at the
       18 points (worst ff/125 °C/5.0 V) against the sizing code's 403.2, below
       the 500 nV/√Hz row, so the planted fault would pass and stays listed.
   * - 6
     - PSRR at 1 kHz (ss, 125 °C, 2.5 V, 20 mA) is 38.6 dB with a
       ground-referred second stage. The supply injection (gm + gds)·Zout
       comes to 12.8 dB, which loop gain alone does not cover.
     - medium
     - The second stage is a PMOS common-source stage from VIN with an NMOS
       sink, so the pass gate follows VIN (53 dB in the model). The PSRR
       budget includes the injection term.
     - ``reg`` psrr_1k_db at ss/125 °C/2.5 V/20 mA. The crossing study at ss
       with low passives.
     - ``reg`` psrr_1k_db on the schematic in the same run (commit
       4ea1b81): 46.2 dB at ss/125 °C/2.5 V, the least of the 18 points. The
       crossing study is not done yet.
   * - 7
     - The agreement check compares PSRR in dB within 25 %. It passes a model
       whose transfer is off by a factor of 2 (50 against 44 dB, 12 %) or 4
       (24 %).
     - medium
     - PSRR is compared as the linear magnitude \|vout/vin\| and noise in
       nV/√Hz.
     - Unit tests just past 25 % in both orders, and a missing and a garbled
       figure that must fail. One run with the PSRR corner of the model
       halved, which must fail.
     - To be written with the Verilog-A model and its agreement check, order
       of work step 7.
   * - 8
     - The plan named slow-cold and fast-hot at 2.5 V as crossings outside
       the lock, but the ``at`` lists of the lock already run every corner at
       −40 and 125 °C and at both VIN.
     - low
     - The crossings outside CI are passives against transistors (ss with low
       R and C, ff with high, tt with each) and the skewed corners sf and fs.
     - The crossing study, once for the shortest bench of each block.
     - To be run with the corner closure, order of work step 5.

Later cases
-----------

Cases found after this review are entered below the table as they are taken
up, numbered on from 9.

.. list-table::
   :header-rows: 1
   :widths: 3 40 12 45

   * - No.
     - Failing case
     - Severity
     - State
   * - 9
     - After a load release from 20 mA at 5 V the first stage keeps charging
       Cc while the pass gate sits at VIN, and Cc winds up by several volts.
       The next 20 mA step then has to recover that charge through Rz, and
       VOUT can fall about 130 mV, below 1.728 V. A bench that starts from a
       settled state sees only about 25 mV.
     - high
     - The error amplifier carries a clamp (MCL, a long diode-connected pfet
       from VIN to node 1) that stops node 1 just below its working range.
       The 20-0-20 mA sequence with gaps of 0.1 to 2 ms is not simulated yet
       and is written into the ``tran`` bench's pending row.
   * - 10
     - At VIN 2.5 V and −40 °C with fast NMOS and slow PMOS, the A1 pair's
       sources rise and leave A1 no swing to pull the mirror gate down, so the
       branch current and VREF fall. The locked corners never skew the two
       devices.
     - medium
     - Not run yet. The run of the bandgap at fs, −40 °C and 2.5 V is written
       into the crossing study's pending row.
   * - 11
     - Start-up is tested only with a 1 µs VIN edge, which can start the
       bandgap through its capacitor even with a dead start-up leg. With a
       10 ms ramp the core can stay at zero current.
     - medium
     - The A1 capacitor sits from the mirror gate to VIN, so it holds the
       mirror off rather than on during a ramp and the start-up leg must do
       the work. The 10 ms ramp from discharged nodes, held to 1.728 to
       1.872 V at every corner, is written into the ``tran`` bench's pending
       row and is not simulated yet.
   * - 12
     - Newton from zero often overflows or settles the tile on a far root.
       The kit models the res_xhigh_po body as a behavioural resistance that
       turns negative at large voltages (about 1.5 kV across RZ, about 50 V
       across one 7.01 µm bandgap segment). Iterates that wander there end in
       ``out of range for ^``, mostly in dynamic gmin stepping at 20 mA, or
       finish clean with VOUT near 2.3 V or VREF near 0.70 V. Moving the
       divider to res_high_po hid part of this and broke the specification's
       device type, and 19 of 120 mismatch runs still overflowed.
     - high
     - The divider is back on res_xhigh_po 5.73 (R4 L = 57.8 µm, R5
       L = 27.195 µm), sized with the kit's head and body formula. The ``reg``
       bench reaches each of its ten operating points by alterparam and reset
       from nodesets on every node. The nodesets are lines in temperature
       fitted to the tt solutions at −40, 27 and 125 °C, VIN-referred where a
       node follows VIN, with the pass gate scaled by the load. With
       ``gminsteps=0`` ngspice goes straight to source stepping, which never
       visits the overflowing iterates of gmin stepping. Every point is then
       checked against windows from the sizing code (VREF 1.1798 to 1.2635 V,
       VOUT 1.7359 to 1.8591 V, FB within 10 mV of VREF, pass VSG 0.318 to
       1.939 V, second-stage VSG 0.766 to 1.506 V), and ``regulating`` is 1
       only if all ten are inside. The rows ``block_regulating`` (18 corner
       points) and ``block_regulating_mc`` (120 samples) hold it at 1. At
       commit 4ea1b81, ``signoff sim signoff/ldo_1v8.toml reg --schematic
       --samples 0`` regulated at all 18 points with no void run, and the
       mismatch run (tt, 2.5 V, 40 samples at −40, 27 and 125 °C) regulated in
       all 120, with 3σ of 13.6, 14.1 and 15.5 mV and ``vout_mc`` from 1.7815
       to 1.8186 V. ``tests/test_reg_wrong_roots.py`` runs three seeds that
       had gone wrong before (27 °C sample 5, −40 °C samples 1 and 11) and
       requires ``regulating`` = 1.
   * - 13
     - Start-up from a 1 µs VIN edge (0 to 5 V, every node discharged) drives
       the pass gate from 0 V, so the pass array is fully on while the 1 µF
       capacitor charges. On the schematic at tt, 27 °C and 0.1 mA the peak
       VIN current is 392.5 mA at 1.02 µs, and it stays above 20 mA until
       6.2 µs. At ff and −40 °C it peaks at 451.5 mA and stays above 20 mA
       until 5.3 µs. The VIN charge up to 20 µs (1.818 µC at tt) agrees with
       1 µF times VOUT at 20 µs (1.813 µC). The pass array's wires are drawn for 20 mA average
       at 125 °C (worst ratio 0.9996, on the met3 buses). The kit gives only
       average and RMS densities (met3 6.8 and 14.9 mA/µm at 90 °C) and no
       peak rule, so the drawn RMS rating is about 44 mA and the peak is about
       nine times that.
     - high
     - Listed in the ``tran`` bench's pending row until the design limits the
       inrush, with a soft start on the reference or a current limit on the
       pass gate. Run with ``designs/ldo_1v8/studies/inrush_all.sh`` at commit
       22aac76, whose output is ``designs/ldo_1v8/studies/inrush.txt``. The ``tran`` bench is not
       written yet, and it will print the peak VIN current during start-up.
   * - 14
     - The plan lets the lower PNP level share one n-well on VSS. Magic
       extracts one pnp for each well region, so two emitters in one well
       come out as one device and LVS fails (a trial cell with two emitters
       at a 4.35 µm pitch in one well). The upper level needs split bases in
       any case, because Q1's base is E4 and Q2's base is E5.
     - medium
     - Every unit of both levels has its own n-well, and units share only
       their collector bands at a 6.39 µm pitch. ``pnp_level_upper`` has the
       ports E1 EM B1 BM C and ``pnp_level_lower`` E1 EM B C. Both levels
       are 81 units (the unit, 48 in the group, 32 dummies) of 3479.8 µm²,
       and with ``pnp_unit`` they take 7386 µm² against the 8000 µm² of the
       plan's area table. ``signoff run signoff/medlane.toml`` on the tree
       of commit 69df57f signed both levels off, with ΔVEB over VT·ln 48 of
       1.0145 to 1.0197 at every corner point.
   * - 15
     - R2/R1 over 40 mismatch samples of the extracted ``res_r1r2`` was
       ±1.22 % at 3σ against the ±0.797 % share that the sizing code gives it
       (kit estimate 0.909 %), with single 5.73 × 7.01 µm segments. 5.73 µm
       is the widest model, so only more area helps.
     - medium
     - Each R1 and R2 position is two 5.73 × 14.11 µm devices in parallel
       (``mult=2`` in the sizing code and the sheets), four times the area at
       the same resistance. R1's larger capacitance moved the A1 capacitor
       from 18 to 19 units to keep its pole three times the unity gain.
       ``signoff run signoff/medlane.toml`` on the tree of commit ef431ad:
       R2/R1 −0.530 to +0.433 % at 3σ (kit estimate 0.457 %), −0.019 to
       −0.010 % at every corner point.
   * - 16
     - ngspice ignores ``m`` on the kit's res_xhigh_po, whose body is a
       behavioural resistor, so a paired R1 or R2 position written as one
       instance with ``mult=2 m=2`` simulates twice its resistance. One
       5.73 × 14.11 µm device with ``m=2`` read 5003 Ω, two separate devices
       2501 Ω. With the sheets typed that way the tile's Iq fell from 150 to
       104 µA and VOUT to 1.775 V at tt, 27 °C.
     - high
     - The sheets and the ``error_amp`` bench draw every paired position as
       two instances of ``mult=1`` (R1A_1 and R1A_2), as the layout's
       netlist names them, and ``tests/test_schematics.py`` requires them
       between the same nets. The ``reg`` figures at tt, 27 °C, 2.5 V are then
       those of commit 4ea1b81 within 0.05 %, apart from the PSRR at
       100 kHz (50.48 against 50.53 dB), which moves with R1's larger
       capacitance and the 19th A1 capacitor unit.
   * - 17
     - The README left out: ngspice drops the res_xhigh_po coefficient (Iq
       212.2 against 260.0 µA; block_vref_spread fails every corner with it),
       and VOUT exceeds 1.872 V after a VIN dip at light load.
     - low
     - Stated in README; coefficient rows in signoff/pending.

Review of the changes to the plan
---------------------------------

The changes made since the plan was reviewed were put to one reviewer who
saw only the locked specification, the plan and a list of the changes: the
bandgap's A1OUT and PG pins, one n-well for each PNP unit, the divider as
strings of equal segments, the nodesets with ``gminsteps=0`` and the proved
operating points, and the equal split of the 15 mV mismatch line over seven
terms. The reviewer read the kit's resistor and PNP mismatch terms, Magic's
tech file, netgen's set-up and ngspice's source, and made two single-device
ngspice runs at tt. The pnp_05v5_W3p40L3p40 has a beta of 9.2, 14.5 and 24.4
at 5 µA and −40, 27 and 125 °C, and ngspice only warns, and exits 0, when a
nodeset names a node that does not exist.

.. list-table::
   :header-rows: 1
   :widths: 3 40 9 24 24

   * - No.
     - Failing case
     - Severity
     - Recommended fix
     - State
   * - R1
     - The divider's own mismatch exceeds its share. With the kit's
       4.64 %·µm, R4 and R5 give 0.451 % σ on the ratio, which is 7.8 mV at
       VOUT at 3σ against the 5.67 mV share.
     - medium
     - Each resistor as two parallel strings of twice the length, 3.9 mV
       at 3σ for about 1500 µm² more.
     - Listed (``miss:divider_mismatch``) until the sizing code and the
       divider follow.
   * - R2
     - The Monte Carlo's 15.5 mV at 125 °C is above the 15 mV line, and the
       equal split ignores what each term costs. The PNP term (about 0.9 mV
       at 3σ) is not among the seven terms.
     - low
     - Share the budget by cost from each term's sensitivity and kit σ, add
       the PNP term.
     - With R1 and R2 paired (case 15) the Monte Carlo gives 12.2 to
       12.8 mV at 3σ (``signoff run signoff/ldo_1v8.toml`` at commit
       6474ee2), inside the 15 mV line. The sharing by cost and the PNP term
       are not done.
   * - R3
     - Nodesets on internal node names of the schematic do not exist in an
       extracted netlist, and ngspice ignores them with a warning, so the
       extracted runs would start from zero.
     - medium
     - Nodesets only on labelled nets, and a bench that fails on an ignored
       nodeset.
     - Listed (``miss:nodesets_extracted``) for the extracted tile. A wrong
       root is still caught by ``regulating``.
   * - R4
     - With ``gminsteps=0`` the fallback is source stepping from 0 V, which
       discards the nodesets and can pass the bandgap's zero-current state.
     - medium
     - Nodesets per corner, a transient operating point as the fallback.
     - A wrong root fails ``block_regulating`` rather than passing. All 18
       points and 120 samples regulated at commit 4ea1b81.
   * - R5
     - Every DC bench starts in the conducting state, so a start-up leg that
       cuts off too early shows only in a start-up transient.
     - medium
     - A slow VIN ramp without nodesets at every corner that must end
       regulating.
     - In the ``tran`` bench's pending row (10 ms ramp from discharged
       nodes at every corner), not built yet.
   * - R6
     - HVI over a PNP array would turn the emitter into MV diffusion, and
       the arrays' n-wells must keep 2.0 µm from HV n-wells (nwell.8).
     - low
     - A generator test for both.
     - ``tests/test_pnp.py`` requires no HVI on the unit. The 2.0 µm to HV
       wells belongs to the block layouts.
   * - R7
     - The PNP and resistor dummies extract as devices, so block LVS fails
       unless the block netlists hold them.
     - low
     - Dummies in the array subcircuits and in the ``bgr`` schematic.
     - The array subcircuits hold them. Listed for the block schematics
       (``miss:schematic_dummies``).
   * - R8
     - The A1 loop is measured only at block level, without the tile's join
       wire and any tile loads on PG.
     - low
     - Double injection also on the extracted ``bgr`` with the tile's loads.
     - Open with the block layouts.
   * - R9
     - Equal segments within 0.2 % of the divider ratio need 8:17, and the
       extracted resistance with two heads a segment is 2.5 % above the
       schematic's single resistors.
     - low
     - Draw the schematic as the same segments.
     - Listed with ``miss:schematic_dummies`` for the schematics.

The reviewer found sound as they are: the A1OUT and PG pins (both A1
feedback paths pass through PG, so the break opens the whole loop), one
n-well for each PNP unit with the 9 × 9 centroid arrangement at M = 48, the
divider's structure of equal segments with end dummies, and the operating
point windows with their rows. The A1 phase margin itself, the PNP unit's
rules beyond well spacing, the scaling of MOS mismatch with fingers, the
Monte Carlo figures and the CI time were not checked by the reviewer.
