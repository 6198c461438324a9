..
   -----------------------------------------------------------------------------
   datasheet.rst  datasheet of the NutGbandAmp macro
   -----------------------------------------------------------------------------

=======================
NutGbandAmp: datasheet
=======================

1. Description
==============

NutGbandAmp is a broadband low-noise amplifier hard macro for 140 to 220 GHz
receivers on IHP SG13G2. Six single-ended common-emitter npn13G2 stages are
AC-coupled through cap_cmim and biased by their own replica mirrors, and a
slow loop per stage holds each stage's sense drop at a reference drop of the
same resistor units, so every stage current is a unit ratio times the
reference current at every process corner and crossing. Stages 1
to 3 (the noise core, ncore) run at the current density of least NFmin and
stages 4 to 6 at the density of peak Gmax, and stagger-tuned interstage
networks set the band. A square-law detector on the last collector gives a DC
output that rises with input power.

A DC self-test lets a production tester check every stage and the detector
without sub-THz instruments. A sequencer clocked by the tester enables one
stage at a time, routes its sensed rail through a mux to a window comparator
and latches a pass flag for each stage and for the detector. Every window
level is a ratio of one reference current and one resistor unit, so the test
needs no trim.

The macro runs from a single 1.2 V supply (plus or minus 10 %) from -20 to
85 C. Every figure in this datasheet is untrimmed. The block diagram below
shows the signal path on top and the test path underneath.

::

   RFIN -[in]-C-Q1-[12]-C-Q2-[23]-C-Q3-[34]-C-Q4-[45]-C-Q5-[56]-C-Q6-+-[out]- RFOUT
              |  |      |  |      |  |      |  |      |  |      |  |  |
              B1 VCC1   B2 VCC2   B3 VCC3   B4 VCC4   B5 VCC5   B6 VCC6 det -- DET
              \________ ncore ________/     \_______ gstage x3 _______/ |
   IREF -- irefdist -- IB1..IB6, IBD, IBT     VCC1..VCC6, DTAP -- smux -- wcmp -- INLO, INHI
            REF, VBN -- bloop x6 (VCCk against REF, sinks from IBk)
                                              seq (TCK, TRST_N, TEST, PD) -- EN, DEN, SEL, CEN, FLAG, DONE

The blocks are listed in the table below.

.. table:: Table 1.1. Blocks

   ========  ===============================================================================
   Block     Content
   ========  ===============================================================================
   ncore     noise stages 1 to 3 with their mirrors, sense resistors and rail decoupling, drawn
   gstage    one gain stage with its mirror, used for stages 4 to 6
   det       class-AB square-law detector on the last collector, with a subtracting fold
   irefdist  weak-inversion PMOS distribution of IREF, each branch switched at its gate, and
             the bias loops' reference string
   bloop     bias loop of one stage, sinking part of its replica's branch current
   smux      seven PMOS pass switches onto the sense node
   wcmp      rsil threshold ladder and two continuous-time comparators
   seq       self-test sequencer in SystemVerilog, clocked by the tester
   ========  ===============================================================================


2. Pins
=======

The analog macro is the subcircuit ``nutgbandamp``. Its pins are listed in
Table 2.1. The control pins are CMOS levels between VSS and VCC.

.. table:: Table 2.1. Pins of the macro

   ===========  =========  ====================================  ============================================================
   Pin          Direction  Level                                 Function
   ===========  =========  ====================================  ============================================================
   RFIN         RF in      50 ohm, DC return to VSS by a coil    RF input, 140 to 220 GHz
   RFOUT        RF out     50 ohm, AC-coupled                    RF output
   DET          out        0 V to about 0.5 V from VSS           detector output, rising with input power
   IREF         in         50 uA sunk from the pin, which sits   bias reference, whose sink must comply down to 0.13 V
                           0.13 V (slow_cold) to 0.57 V
                           (fast_cold) above VSS
   PD           in         CMOS, high active                     power-down of every stage, the detector and the test path
   EN1 to EN6   in         CMOS, high active                     stage enables
   DEN          in         CMOS, high active                     detector enable
   SEL1 to      in         CMOS, one-hot                         sense mux select, SEL1 to SEL6 for VCC1 to VCC6 and SEL7 for
   SEL7                                                          the detector tap DTAP
   CEN          in         CMOS, high active                     comparator and threshold ladder enable
   INLO         out        CMOS, low while CEN is low            high when the sense drop lies above the low threshold
   INHI         out        CMOS, low while CEN is low            high when the sense drop lies below the high threshold
   VCC          supply     1.2 V, plus or minus 10 %             analog and RF supply
   VSS          supply     0 V                                   ground
   ===========  =========  ====================================  ============================================================

The IREF pin voltages come from runs of irefdist alone on the schematic (Bias,
detector and self-test path: design notes, section 1).

The sequencer ``seq`` drives the enables, selects and CEN of the macro and
reads INLO and INHI. Its ports are listed in Table 2.2. It runs on the logic
supply VDD, which is 1.2 V like VCC.

.. table:: Table 2.2. Ports of the sequencer

   =========  =========  ===============================  ==================================================================
   Port       Direction  Level                            Function
   =========  =========  ===============================  ==================================================================
   tck        in         CMOS, 1 to 25 MHz                tester clock
   trst_n     in         CMOS, low active, asynchronous   reset to normal mode, flags cleared
   test       in         CMOS, synchronised to tck        self-test request; a rising edge, or a high level when TRST_N is
                                                          released, starts the test
   pd         in         CMOS, synchronised to tck        power-down, aborts a running test
   inlo       in         from the macro's INLO            low comparator output, synchronised by two flops
   inhi       in         from the macro's INHI            high comparator output, synchronised by two flops
   en[5:0]    out        to EN6 to EN1                    stage enables, bit 0 is stage 1
   den        out        to DEN                           detector enable
   sel[6:0]   out        to SEL7 to SEL1                  sense mux select, bit 6 is DTAP
   cen        out        to CEN                           comparator enable
   flag[6:0]  out        CMOS                             pass flags, bits 0 to 5 for stages 1 to 6, bit 6 for the detector
   done       out        CMOS                             self-test finished
   =========  =========  ===============================  ==================================================================

The sequencer has one parameter, SETTLE = 10, the number of TCK cycles of each
self-test step.


3. Operating modes
==================

3.1 Modes
---------

The macro has three modes, listed in Table 3.1.

.. table:: Table 3.1. Operating modes

   ==========  ===========================================  ==========================================================
   Mode        Entered by                                   State of the macro
   ==========  ===========================================  ==========================================================
   normal      TRST_N low, or TEST low, or DONE high        every stage and the detector on, comparator, ladder and
                                                            mux off (EN and DEN high, SEL and CEN low)
   power-down  PD high                                      every branch of the bias distribution off, each stage
                                                            and the detector replica held at a keep-alive current
                                                            by a PMOS, the bias loops' sinks clamped off, 18.8 to
                                                            33.9 uA from VCC besides IREF, every stage within 2 %
                                                            of its current at most 974 ns after PD falls
   self-test   a rising edge of TEST with PD low, or TEST   one stage or the detector on at a time, its rail selected,
               high when TRST_N is released                 comparator and ladder on
   ==========  ===========================================  ==========================================================

In normal mode the sequencer holds the macro as an amplifier and the flags
keep their last values. PD turns the bias distribution off directly, so the
macro powers down whatever the sequencer's state, and PD also aborts a running
self-test. The figures of power-down come from the power-down bench at each
corner in the sign-off run of the .ci/run of revision 2e2725f in a fresh clone
(``signoff run signoff/nutgbandamp.toml``, schematic blocks with the extracted
ncore), with EN1 to EN6 and DEN high and the 50 uA IREF sink applied. The
sink's current still flows through the reference diode in power-down and is
not counted in the figure. The macro draws 24.5 uA at tt, 18.9 uA at
slow_cold, 18.8 uA at slow_hot and 33.9 uA at fast_cold. After PD falls the
bus driver restarts first, and each stage's bias loop then takes its stage
back from the overshoot of the full branch current. The slowest stage, a gain
stage at every corner, is within 2 % of its final current 745, 973, 933 and
712 ns after PD falls. The sign-off's rows pd_current and pd_wake hold these
figures to 50 uA and 1.5 us at every corner. A tester must therefore wait
1.5 us after PD falls before it measures gain or starts the self-test.

3.2 Self-test procedure
-----------------------

The tester runs the self-test as follows:

1. Apply VCC, VDD and the 50 uA IREF sink, and run TCK at 1 to 25 MHz.
2. With TEST low, pulse TRST_N low, then hold it high.
3. Raise TEST with PD low, and hold TEST high until DONE rises.
4. Read FLAG[6:0] once DONE is high. A set bit is a pass.

TEST passes through a two-flop synchroniser, and the first step begins at the
third rising edge of TCK after TEST rises. The flag of a step is latched at the
edge that ends it from INLO and INHI through their own two-flop synchronisers,
so the comparator must have decided within 8 cycles of the step's start
(320 ns at 25 MHz). A flag is set only when INLO and INHI are both high, that
is when the sense drop lies between the two thresholds. Two check steps read
the comparator in states whose answer is known, so that a stuck output or a
stuck decision cannot give a false pass. DONE rises at the end of the last
step, the macro returns to normal mode and the flags hold until TRST_N falls
or TEST rises again. TEST falling or PD rising during the test returns the
macro to normal mode at once with every flag cleared and DONE low.

The steps are listed in Table 3.2.

.. table:: Table 3.2. Self-test steps

   ====  ==========  =======================  ===========  ===  ========================================
   Step  TCK cycles  Enabled                  Select       CEN  Result at the step's last edge
   ====  ==========  =======================  ===========  ===  ========================================
   1     10          stage 1 (EN1)            SEL1 (VCC1)  1    FLAG[0] = INLO and INHI
   2     10          stage 2 (EN2)            SEL2 (VCC2)  1    FLAG[1] = INLO and INHI
   3     10          stage 3 (EN3)            SEL3 (VCC3)  1    FLAG[2] = INLO and INHI
   4     10          stage 4 (EN4)            SEL4 (VCC4)  1    FLAG[3] = INLO and INHI
   5     10          stage 5 (EN5)            SEL5 (VCC5)  1    FLAG[4] = INLO and INHI
   6     10          stage 6 (EN6)            SEL6 (VCC6)  1    FLAG[5] = INLO and INHI
   7     10          detector (DEN), no RF    SEL7 (DTAP)  1    FLAG[6] = INLO and INHI
   8     10          none                     SEL1 (VCC1)  1    INLO low and INHI high, else every flag
                                                                is cleared
   9     10          none                     none         1    INLO high and INHI low, else every flag
                                                                is cleared, then DONE rises
   ====  ==========  =======================  ===========  ===  ========================================

Step 8 reads a rail with no current, a drop below the low threshold. In step 9 no rail is selected, and a weak sink in the comparator
(about 1 uA, on with CEN) pulls the sense node to VSS, a drop above the high
threshold. The sink adds 0.4 to 0.7 mV to every reading of a selected rail.
The timing that follows from those steps is given in Table 3.3.

.. table:: Table 3.3. Self-test timing

   ======================================================  ===========  ================  ============
   Interval                                                TCK edges    At 25 MHz         At 1 MHz
   ======================================================  ===========  ================  ============
   TEST rising to the start of step 1                      3rd edge     80 to 120 ns      2 to 3 us
   one step                                                10           400 ns            10 us
   step start to the last sampling of INLO and INHI        8            320 ns            8 us
   TEST rising to DONE                                     93rd edge    3.68 to 3.72 us   92 to 93 us
   ======================================================  ===========  ================  ============

The window passes a sense drop between 0.65 and 1.35 times the nominal drop
V_N of a stage at its nominal current (13 and 27 of 20 ladder units), so a
stage passes between about 0.65 and 1.35 of its nominal current. The trip
points of the comparators include their own offset. The self-test flags and
the window margins at every corner are rows of Table 4.2 (main_corners,
bias_window and bias_corners).

In the self-test bench (``signoff sim signoff/nutgbandamp.toml selftest
--corner CORNER``, schematic blocks with the extracted ncore, Self-test
sequencer: design notes, section 1), TEST rises at 400 ns and DONE at
4.096 us with TCK at 25 MHz at tt. A stage overshoots after its enable until
its bias loop has taken it back, and the latest comparator decision came
273.9 ns into a step (stage 2 at slow_cold), which left 45.6 ns before the
synchroniser's sampling edge at 25 MHz (Bias, detector and self-test path:
design notes, section 8).

3.3 Self-test coverage
----------------------

Each stage's bias loop holds its sense drop at the reference whatever its own
devices do, so a fault that the loop absorbs reads nominal and passes the
self-test. The coverage of the window is given in Table 3.4. Each fault was
applied to a scratch copy of the macro and read by the bias bench at each
corner (``signoff sim signoff/nutgbandamp.toml bias --corner CORNER --samples
0``), the ncore faults on the schematic (``--schematic``) and the others with
the extracted ncore. A fault is caught where its reading lies outside the
window by more than three sigma of a healthy stage's spread, taken from the
20-sample mismatch run at the same corner (extracted ncore). Otherwise the
table gives its escape rate, the share of faulty parts whose reading still
lies inside the window. A gain-stage fault is applied to stages 4 to 6 and
read at stage 4 (Bias, detector and self-test path: design notes, section 7).

.. table:: Table 3.4. Self-test coverage

   ==================================  ======  =========  ========  =========
   Fault                               tt      slow_cold  slow_hot  fast_cold
   ==================================  ======  =========  ========  =========
   noise stage, two of four instances  passes  passes     passes    passes
   noise stage, one instance lost      passes  passes     passes    passes
   gain stage, one instance lost       passes  passes     passes    passes
   noise stage, base feed open         caught  caught     caught    caught
   gain stage, base feed open          caught  caught     caught    caught
   noise stage, replica open           caught  caught     caught    passes
   gain stage, replica open            caught  1.3 %      caught    passes
   detector, one junction of two dead  4.5 %   2.6 %      4.1 %     9.1 %
   ==================================  ======  =========  ========  =========

A fault marked as passing reads inside the window in more than 99.99 % of
parts. No lost amplifier instance is detected, because the loop restores the
stage's current. An open base feed is caught at every corner. An open replica
is caught at tt and slow_hot, and at slow_cold in the noise stages alone,
while at fast_cold the loop absorbs it.


4. Electrical characteristics
=============================

4.1 Figures at every corner
---------------------------

.. include:: datasheet_tables.rst

The tables are written again by ``make datasheet``, which reads the values of
the last whole ``signoff run signoff/nutgbandamp.toml``
(build/signoff/nutgbandamp/spec/values.csv) unless DATASHEET_VALUES names
other files. The tables above come from the run of ``make test`` in a fresh
clone of revision 7c95f05 (CI wall time 1421 s on 8 cores), before the bias
loops, as do the plots of this section. The figures with the loops are in the
README, section 2, and the rows they add (stage ratios, loop settling,
power-down, the model's own S21) are held by the sign-off.

These figures rest on the schematic gain stage, ncore extracted for
capacitance only, and coils and lines whose 180 GHz loss holds down to DC.
With both stages drawn and extracted, their run resistance and inductance,
and passive models from geometry, S21 at 180 GHz at slow_cold is 4.94 dB
after a network search (sparam bench of revision 2f6111e), and mu falls to
1.013 at 1 GHz with the present networks (sparam bench of revision 48132db,
extracted ncore), as Design failures, section 10, records.

4.2 S-parameters
----------------

Figure 1 shows S21, S11 and S22 from 1 to 300 GHz at every corner. The shaded
band is 150 to 205 GHz, the band of the droop and S11 rows. The data come from
``signoff sim signoff/nutgbandamp.toml sparam --corner CORNER --samples 0`` at
each corner, with ncore extracted and the other blocks as schematics.

.. figure:: datasheet_sparam.png

   Figure 1. S21, S11 and S22 against frequency at every corner (extracted
   core, sparam bench)

``make datasheet`` also writes the two-port at each corner as a Touchstone
file, build/datasheet/nutgbandamp_CORNER.s2p (50 ohm, real and imaginary
parts, 1 to 300 GHz in 1 GHz steps). Each file names its corner, netlist and
run in its first lines.

4.3 Noise figure
----------------

Figure 2 shows the noise figure from 100 to 260 GHz at tt and slow_hot,
referred to 290 K. It is a .noise estimate from a 50 ohm source into a 50 ohm
load, made by ``signoff sim signoff/nutgbandamp.toml noise --corner CORNER
--samples 0`` (extracted core). The sweep is a second noise analysis in the
same deck, and the row nf_180 reads its own three points around 180 GHz.

.. figure:: datasheet_noise.png

   Figure 2. Noise figure against frequency at tt and slow_hot (extracted
   core, noise bench)

4.4 Detector
------------

Figure 3 shows the detector's rise over its no-input value and the tone gain
against the available input power at 180 GHz at tt. Each point is a transient
of the whole macro with the tone bench, which drives the tone from a 50 ohm
source into a 50 ohm load, and the sweep moves the source EMF:
``signoff sim signoff/nutgbandamp.toml tone --corner tt --samples 0 --at
vtone=0.0035566,0.0063246,0.01125,0.02,0.035566`` (extracted core). The
dotted line is a square law through the lowest point. The rise follows it up
to -30 dBm and falls below it at -25 dBm, and the tone gain stays within
0.1 dB over the sweep.

.. figure:: datasheet_detector.png

   Figure 3. Detector rise and tone gain against input power at tt
   (extracted core, tone bench)

The detector's no-input output varies from part to part with the kit's
mismatch, so a measurement must take the rise against the part's own no-input
value.


5. Model
========

The real-number SystemVerilog model is the module ``nutgbandamp_model``. It
presents the macro's control and comparator pins to the sequencer, and its
ports are listed in Table 5.1.

.. table:: Table 5.1. Ports of the model

   ========  =========  =========================================================
   Port      Direction  Function
   ========  =========  =========================================================
   pd        in         power-down, as the macro's PD
   en[5:0]   in         stage enables, bit 0 is stage 1
   den       in         detector enable
   sel[6:0]  in         sense mux select, bit 6 is DTAP
   cen       in         comparator enable
   inlo      out        high when the selected drop lies above the low threshold
   inhi      out        high when the selected drop lies below the high threshold
   ========  =========  =========================================================

The model holds the test states in its instance ``test`` of
``nutgbandamp_teststate``. Each enabled stage's sense drop is V_N times that
stage's current ratio, and the detector tap's drop is V_N times its own ratio,
both zero while the block is off or PD is high. The selected drops are
averaged at the sense node and compared with the two thresholds, the trip
ratios of the bias bench times the ladder ratio times V_N. The outputs follow
after the comparator's decision time and are low while CEN is low. With CEN
high and no rail selected, the sense sink gives INLO high and INHI low. They
are unknown while CEN is high with PD high. V_N, the trip
ratios, the decision times and the sense drop with no rail selected are held
for each of the four corners, and a bench loads one set with
``test.use_corner("slow_cold")`` before it starts. The model starts with the tt
set. The sources of every figure are listed in the logic notes, section 2.
The variables in Table 5.2 can be set from a bench by hierarchical reference.

.. table:: Table 5.2. Variables of the test states

   ==================  =============================================================
   Variable            Effect
   ==================  =============================================================
   ic_ratio[k]         current of stage k + 1 over its nominal (0 for a dead stage)
   dtap_ratio          detector tap drop over V_N
   ladder_ratio        ladder current over its nominal (0 for a missing ladder)
   stuck_lo            2'b10 holds INLO low, 2'b11 holds it high
   stuck_hi            2'b10 holds INHI low, 2'b11 holds it high
   stuck_lo_decision   as stuck_lo, ahead of the output gating, so CEN low still
                       holds INLO low
   stuck_hi_decision   as stuck_hi, ahead of the output gating
   ==================  =============================================================

To run the model with the sequencer, both are compiled with Icarus
(``iverilog -g2012 model/teststate.sv model/nutgbandamp_model.sv rtl/seq.sv``
and a bench), en, den, sel, cen and pd are joined, and inlo and inhi are fed
back to the sequencer. A bench that sets ``model.test.ic_ratio[3] = 0.0``
before TEST rises, for instance, reads FLAG[3] low.

The RF part of the model represents the signal at 180 GHz as a complex
amplitude in real arithmetic. Each block (the input network, the six stages,
the five interstage networks, the detector as a shunt at C6 and the output
network) is its ABCD matrix and noise correlation matrix at 180 GHz, taken
from a run of that block alone at the corner, and the model cascades them as
the chain does, so that S21 and NF follow. The detector is its no-input DET,
its slowest time constant and its settled rise at two tone amplitudes on C6
(10 mV and the amplitude that the model gives C6 for -35 dBm), with a square
law below the lower point and a power law through both above it. The model
reads its parameters at time 0 from the table named by
``+model_parameters=FILE``, which the model bench writes at each corner
(``signoff sim signoff/nutgbandamp.toml model --corner CORNER``). Without the
table every block is a noiseless thru, so a bench of the test states alone
needs none. The variables in Table 5.3 hold the RF figures.

.. table:: Table 5.3. RF variables of the model

   ===============  ==========================================================
   Variable         Content
   ===============  ==========================================================
   tone_dbm         tone power available at RFIN from 50 ohm, set by a bench
   tone_on          tone applied, set by a bench
   s21_db           S21 at 180 GHz between 50 ohm ports
   nf_db            noise figure at 180 GHz from 50 ohm, referred to 290 K
   det_node_v       amplitude at C6 for the tone
   det_rise_v       settled rise of DET for the tone
   ===============  ==========================================================

The model bench runs the block runs, the model in Icarus and the whole chain's
.ac and .noise at 180 GHz at the same corner. Its figure s21_error_db is the row
model_s21 of Table 4.2, and it prints the model's noise figure and detector
rise beside the chain's. DET in the model settles towards its target with the
fitted time constant, and the tone reaches the detector only while every
stage is enabled and PD is low.


6. Layout
=========

The noise core ncore is the drawn part of the macro, placed by one Magic Tcl
script from the kit's device cells (``make layout``). The cell is 250.0 um
wide and 83.0 um tall, 20,750 um2 by the figure ncore.area_um2 of ``signoff
run signoff/ncore.toml``. Three slices of 80 um hold stages 1 to 3
side by side, stage 1 to the west, and each stage's amplifier and replica
instances are interleaved common-centroid. The rest of the macro (gstage, det,
irefdist, smux, wcmp and the lines and coils) is not drawn. The picture below
is made by ``make doc/ncore_layout.png`` and shows the conductors only.

.. figure:: ncore_layout.png

   Figure 4. Layout of ncore, north up

The ports of ncore lie on its north and south edges, as listed in Table 6.1.

.. table:: Table 6.1. Ports of ncore

   ======  ========================  ==========  ================================================
   Edge    Ports                     Layer       Function
   ======  ========================  ==========  ================================================
   north   B1, B2, B3                TopMetal1   outer plates of the coupling caps, stage inputs
   north   C1, C2, C3                Metal3      collectors, stage outputs
   north   E1, E2, E3                Metal3      emitters, to the emitter returns
   south   VCC1, VCC2, VCC3          TopMetal1   decoupled local rails, sensed in the self-test
   south   IB1, IB2, IB3             Metal3      mirror currents from irefdist
   south   EN1, EN2, EN3             Metal3      stage enables
   south   VCC, VSS                  Metal3      supply and ground, slice 1 only
   ======  ========================  ==========  ================================================

``signoff run signoff/ncore.toml`` on the drawn core reports zero DRC errors
with the kit's KLayout deck (density and antenna rules not run), an LVS match
and 431.5 fF of extracted wiring capacitance. Every bench of the macro
simulates the extracted netlist of ncore (capacitance only), while the lines,
coils and emitter returns stay lumped models because Magic extracts no
inductance.
