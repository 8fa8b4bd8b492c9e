..
   ==============================================================================
   characterise.rst  Liberty and Verilog timing views of Avrel
   ==============================================================================

=====================================
Avrel timing, power and leakage views
=====================================

The Liberty files of Avrel are written by the characteriser in
avrel/characterise, which simulates each cell's extracted netlist in ngspice
exactly as signoff's arcs check simulates it. Every delay, slew, energy, pin
capacitance and leakage figure in lib/ therefore comes from the netlist that
`signoff extract` writes to build/extracted, with the kit's device models, and
from no other netlist. `make lib` runs the characteriser and `make verilog`
writes the Verilog specify blocks. `make views` copies both into lib/ and
verilog/ for a commit, and signoff's rebuilt check holds the committed files
equal to the ones built in every CI run.


1. Corners and files
====================

One Liberty file is written for each corner of the locked limits. Table 1 lists
them.

.. table:: Table 1. Corners and Liberty files

   ======================= ======= ====== ====== ====== ==========================================
   Corner                  Process VDD    VDDH   Temp.  File
   ======================= ======= ====== ====== ====== ==========================================
   typ_1p2V_3p3V_25C       tt      1.20 V 3.30 V 25 C   lib/avrel_typ_1p2V_3p3V_25C.lib
   slow_1p08V_3p0V_125C    ss      1.08 V 3.00 V 125 C  lib/avrel_slow_1p08V_3p0V_125C.lib
   ======================= ======= ====== ====== ====== ==========================================

The files hold avr_inv_x1, the buffer avr_buf_x2, avr_tie and the
up-converters avr_lsup_x1 and avr_lsup_dcvs_x1. avr_fill has no logic and is judged by its own bench. The
characteriser also describes the C-element avr_c2_x1, which stores its output,
and section 7 gives the method for such a cell. Each
file carries voltage_map entries for VDD, VDDH and VSS, and each cell its
pg_pin groups. Every pin names its supply in related_power_pin, so the output X
of each up-converter is related to VDDH and every tool sees it at 3.3 V (3.0 V
at the slow corner).

The units are those of the kit's own Liberty: ns, pF, V, pW, and pJ for
internal energy.


2. Method
=========

The models are loaded as signoff loads them: the MOS, resistor, capacitor,
bipolar and diode sections of the corner, the bond-pad library, seed 1, and the
compiled device models of the kit. Every run uses one thread.

Each table is 7 by 7 over input slew and output load, on the kit's own grid.
Table 2 gives the grid.

.. table:: Table 2. Table grid

   =========== =====================================================
   Axis        Entries
   =========== =====================================================
   Input slew  0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns
   Output load 0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3 pF
   =========== =====================================================

The thresholds are those of the kit: delay at 50 % of each swing, slew from
20 % to 80 %, slew derate 1. The input edge is a straight ramp, so a slew S
lasts S/0.6 from rail to rail. Each output is measured against its own rail,
VDDH for X.

An edge starts from the DC operating point of the state before it. Its length
of run is the time that signoff's arcs check gives the cell, which depends on
the cell's own delay and slew at the first slew. A short probe run at that slew
over every load finds this time before the tables are run, so that both
simulations take the same time steps. The transient options are those of the
arcs check.

Each delay is that of the slowest side state that the arc allows. An arc
without a when condition covers every side state in which its input switches
its output, and every table entry takes the slowest of them. A pin that is
positive unate in some side states and negative in others gets one arc for each
side state, with its when condition. The three cells of this release have no
side inputs.

The other figures are defined as follows.

- Pin capacitance is the charge that the input's source delivers over one edge
  at signoff's quick slew (50 ps) into the first load, over the swing. The
  rise and fall capacitances are those of the rising and falling input edge,
  and the capacitance is their mean.
- Internal energy is the energy that the supplies deliver over an edge, less
  their standing current. On a rising output the load's C V\ :sup:`2` is taken
  out. The falling edge keeps what the supplies give, which can be slightly
  negative where the input edge couples charge back into VDD. The sum of a rise
  and a fall entry is the energy of one cycle beyond the load's own.
- Leakage is the power drawn from the supplies at the DC operating point of
  each input state, at gmin 1e-15, with every output checked at its level. The
  cell's leakage is the mean over the states.


3. Runs
=======

The characteriser runs one ngspice process for each arc, cell and corner. The
process runs every slew and load point of the arc in one deck, and then the
input edge at the quick slew for the pin capacitance. The leakage states of a
cell and corner share one deck. A pool of workers, as many as the cores that
the process may use (option -j), runs the decks, each in its own folder under
build/char/CORNER/CELL/. The probe runs go under build/char/probe.

A run that fails is run again at most twice, with the fallback options of
signoff's arcs check and forty times the time points. A measurement that is
missing or fails a limit stops the build with the cell, arc, corner and point
named. An output must start within 10 % of its old rail and end within 10 % of
its new one, each threshold must be crossed, and the waves must reach the end
of the run.

On this machine (8 cores) `make lib` took 62 s for the four timed cells at
both corners in the run of ``make views`` at 09446c5. CI's characterise stage,
which runs the extraction, `make lib` and `make verilog`, took 139 s on two
cores (taskset -c 0,1) at 73b5d3a.


4. Verilog specify blocks
=========================

The Verilog models in verilog/ are written by hand for function.
avrel/characterise/verilog.py adds a specify block before endmodule from the
typical Liberty. Each path delay is the cell_rise and cell_fall entry at the
second slew (0.0966 ns) and the second load (0.0234 pF), so every specify delay
lies within the tables' range. Where several timing groups with a when condition
time one path, each edge takes the largest entry of the groups that hold it. A
group may hold one edge alone, but a path whose groups lack the rise or the fall
stops the generator. The block states its source and grid point in a
comment, and the generator replaces an earlier block of its own.


5. Results
==========

Table 3 gives the main figures of the committed Liberty files at the grid point
of the specify blocks (slew 0.0966 ns, load 0.0234 pF). The files were written
by ``make views`` on 2026-12-20 and last committed in cf64574, which added
avr_buf_x2. The entries of the other cells are unchanged since 09446c5. For avr_c2_x1 the
rise is that of A to Y when B is high and the fall that of A to Y when B is
low, and the input capacitance is that of A (B has 14.5 fF at tt and 14.3 fF
at ss); its leakage is the mean of its six states.

.. table:: Table 3. Main figures at slew 0.0966 ns and load 0.0234 pF

   ================ ======================= ========= ========= ========= ========= ========== ============
   Cell             Corner                  Rise (ns) Fall (ns) Rise slew Fall slew Input (fF) Leakage (pW)
   ================ ======================= ========= ========= ========= ========= ========== ============
   avr_inv_x1       typ_1p2V_3p3V_25C       0.103     0.101     0.085     0.073     4.55       55.4
   avr_inv_x1       slow_1p08V_3p0V_125C    0.140     0.141     0.128     0.118     4.40       372
   avr_buf_x2       typ_1p2V_3p3V_25C       0.111     0.111     0.047     0.044     4.46       195
   avr_buf_x2       slow_1p08V_3p0V_125C    0.155     0.157     0.073     0.071     4.32       1136
   avr_lsup_x1      typ_1p2V_3p3V_25C       0.667     1.600     0.307     0.370     12.2       41.1
   avr_lsup_x1      slow_1p08V_3p0V_125C    1.314     2.836     0.555     0.596     11.6       389
   avr_lsup_dcvs_x1 typ_1p2V_3p3V_25C       0.758     1.381     0.335     0.297     8.83       41.2
   avr_lsup_dcvs_x1 slow_1p08V_3p0V_125C    1.645     2.670     0.655     0.478     8.30       383
   avr_tie          typ_1p2V_3p3V_25C       -         -         -         -         -          21.1
   avr_tie          slow_1p08V_3p0V_125C    -         -         -         -         -          4.42
   avr_c2_x1        typ_1p2V_3p3V_25C       0.434     0.467     0.388     0.207     10.8       271
   avr_c2_x1        slow_1p08V_3p0V_125C    0.683     0.724     0.654     0.346     10.5       1178
   ================ ======================= ========= ========= ========= ========= ========== ============

The leakage of avr_tie is gate current through its two conducting devices, so
it falls with the lower VDD of the slow corner although the temperature is
higher.


6. Checks
=========

signoff's logic, liberty and arcs checks judge the files at both corners, and
its rebuilt check compares the committed lib/ and verilog/ with the built ones.
The arcs check runs its own ngspice simulations of chosen table entries, pin
capacitance, leakage states and energy.

tests/test_characterise.py compares both edges of avr_inv_x1 at the last slew
and the first load with the hand-written deck tests/cases/char_inv_check.sp, in
which rise and fall differ by more than half. The test stage of CI runs after
extraction, and both sides simulate the extracted netlist build/extracted/
avr_inv_x1.spice, from which the Liberty figures come. A missing netlist fails
the test with the netlist named. In the run of ``pytest -s
tests/test_characterise.py -k hand_written`` at commit 23f4b5d the
characteriser gave a cell_rise of 85.98 ps and a cell_fall of 186.40 ps,
against 86.07 ps and 186.39 ps from the hand-written deck. Run by hand
earlier on the same netlist at the second slew and load, the hand-written deck
gave a cell_rise of 102.815 ps and a rise slew of 84.21 ps, against
102.829 ps and 84.84 ps in the typical Liberty.


7. Cells that store state
=========================

The C-element avr_c2_x1 keeps Y while A and B differ, so its output depends on
the state before an edge as well as on its inputs. The characteriser describes
the cell by the next-state function of one internal node, IQ = A&B | IQ&(A|B),
and Y follows IQ. The arcs, the leakage states and the Liberty statetable are
derived from this function.


7.1 Arcs and trials
-------------------

A raises Y only while B is high and Y holds 0, and lowers Y only while B is low
and Y holds 1. Each arc therefore holds one output edge under a when condition
on the side input, and the same applies to B. Table 4 lists the arcs and the
state from which each trial starts.

.. table:: Table 4. Arcs of avr_c2_x1

   =========== ==== ====================== ========== ========
   Arc         When Levels before the edge Written at Stored Y
   =========== ==== ====================== ========== ========
   A to Y rise B    A = 0, B = 1           A = B = 0  0
   A to Y fall !B   A = 1, B = 0           A = B = 1  1
   B to Y rise A    A = 1, B = 0           A = B = 0  0
   B to Y fall !A   A = 0, B = 1           A = B = 1  1
   =========== ==== ====================== ========== ========

A plain operating point at the levels before the edge can settle in either
state. Each trial therefore starts from the operating point of the input vector
that sets the stored state from any state before it, the one nearest to those
levels (the column written at). The inputs then ramp to their levels in one
ramp of the trial's slew, and the cell settles for the trial's settling time
before the timed part begins. From that point on, the input edge, the settling
time and the time steps are those of a cell without state, as signoff's arcs
check gives them. An output that does not start within 10 % of its old rail,
as after a lost state, stops the build like any other failed measurement.

Where the when condition of an arc allows several side states or stored states,
each table entry takes the slowest of them, as in section 2.


7.2 Leakage states
------------------

Each pair of an input vector and a stored state that holds at it is a leakage
state, six for the C-element, and the when condition of each leakage_power
group names A, B and Y. The two states with A = B come from a plain operating
point. A hold state cannot, because that operating point may settle in the
other state. The deck therefore sweeps the inputs of each hold state in DC from
the vector that writes it to its own levels, in ten steps. Each point of the
sweep starts from the solution of the point before it, which carries the
written state to the last point, where the power and the output levels are
read. Only the ports of the cell are driven, so the method does not depend on
the names of internal nets. The cell's leakage is the mean over the six states.


7.3 Liberty groups
------------------

The cell group holds a statetable of the node, an internal pin IQ with
internal_node, and the output Y with state_function "IQ" in place of function.
The statetable of avr_c2_x1 is the following.

.. code-block:: text

   statetable ("A B", "IQ") {
     table : "L L : - : L, \
              L H : - : N, \
              H L : - : N, \
              H H : - : H";
   }

Each timing group holds the delay and slew tables of one output edge, with its
when condition and an sdf_cond in the form of the kit's Liberty (B == 1'b1). An
internal_power group with the same when condition and one table follows each
timing group. An input that makes only one output edge over all its groups
stops the build. OpenSTA and Yosys (read_liberty -lib) read the statetable and
the when groups without a warning.


7.4 Verilog model
-----------------

verilog/avr_c2_x1.v holds the sequential UDP avr_c2_x1_state inside the module
avr_c2_x1 (A, B, Y). Inputs that agree set Y, and inputs that differ keep it.
An unknown input keeps Y where the known input agrees with Y, and makes Y
unknown otherwise. The cell has no reset, so the model has no initial value and
Y stays unknown until A and B first agree. The specify block takes the rise of
A => Y from the timing group of when B and its fall from the group of when !B,
and likewise for B.


7.5 Checks
----------

tests/test_characterise.py compares the arcs from A at the first slew and load
(tt, 25 C) with the hand-written deck tests/cases/char_c2_check.sp, which writes
the state by driving B first. It compares the leakage of the hold state A = 0,
B = 1, Y = 1 with tests/cases/char_c2_leakage_check.sp, which sets the state
nodes by nodeset. Both sides simulate the extracted netlist
build/extracted/avr_c2_x1.spice, and a missing netlist fails the tests. Table 5
gives the figures of ``pytest -s tests/test_characterise.py -k hand_written``
at commit 23f4b5d on 2026-12-20.

.. table:: Table 5. Extracted avr_c2_x1 against hand-written decks, tt, 25 C

   ================================ ============= =================
   Figure                           Characteriser Hand-written deck
   ================================ ============= =================
   cell_rise, when B                224.94 ps     224.98 ps
   rise_transition, when B          210.05 ps     210.39 ps
   cell_fall, when !B               335.92 ps     333.87 ps
   fall_transition, when !B         127.73 ps     128.69 ps
   Leakage, A = 0, B = 1, Y = 1     307.52 pW     307.52 pW
   ================================ ============= =================

The fall and its slew lie 0.6 % and 0.7 % from the hand-written deck, which
takes time steps of 2 ps at most and runs with reltol 1e-4, because at the
default tolerance it stopped on the extracted cell with a time step too small
at the fall of A. The characteriser keeps the transient options of signoff's
arcs check. The test allows 3 %. The fall is 1.49 times the rise, and the two
hold states at A = 0, B = 1 differ by 6.4 % (288.96 pW with Y = 0), so a
swapped edge or a swapped state fails the test.
tests/test_verilog_specify.py holds Liberty cases with one-edge groups in
either order, and one with a rise and no fall, which must fail.
