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

The files hold avr_inv_x1, avr_tie and the up-converters avr_lsup_x1 and
avr_lsup_dcvs_x1. avr_fill has no logic and is judged by its own bench. Each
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

On this machine (8 cores) `make lib` takes about 12 s for the three cells at
both corners, and 26 s with -j 2.


4. Verilog specify blocks
=========================

The Verilog models in verilog/ are written by hand for function.
avrel/characterise/verilog.py adds a specify block before endmodule from the
typical Liberty. Each path delay is the cell_rise and cell_fall entry at the
second slew (0.0966 ns) and the second load (0.0234 pF), so every specify delay
lies within the tables' range. The block states its source and grid point in a
comment, and the generator replaces an earlier block of its own.


5. Results
==========

Table 3 gives the main figures of the committed Liberty files at the grid point
of the specify blocks (slew 0.0966 ns, load 0.0234 pF). The files were written
by ``make lib verilog`` on 2026-12-20 and committed in fdd3d09.

.. table:: Table 3. Main figures at slew 0.0966 ns and load 0.0234 pF

   ================ ======================= ========= ========= ========= ========= ========== ============
   Cell             Corner                  Rise (ns) Fall (ns) Rise slew Fall slew Input (fF) Leakage (pW)
   ================ ======================= ========= ========= ========= ========= ========== ============
   avr_inv_x1       typ_1p2V_3p3V_25C       0.103     0.101     0.085     0.073     4.55       55.4
   avr_inv_x1       slow_1p08V_3p0V_125C    0.140     0.141     0.128     0.118     4.40       372
   avr_lsup_x1      typ_1p2V_3p3V_25C       0.667     1.600     0.307     0.370     12.2       41.1
   avr_lsup_x1      slow_1p08V_3p0V_125C    1.314     2.836     0.555     0.596     11.6       389
   avr_lsup_dcvs_x1 typ_1p2V_3p3V_25C       0.758     1.381     0.335     0.297     8.83       41.2
   avr_lsup_dcvs_x1 slow_1p08V_3p0V_125C    1.645     2.670     0.655     0.478     8.30       383
   avr_tie          typ_1p2V_3p3V_25C       -         -         -         -         -          21.1
   avr_tie          slow_1p08V_3p0V_125C    -         -         -         -         -          4.42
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
which rise and fall differ by more than half. CI's tests run before extraction,
so that test simulates the schematic on both sides. Run here by hand on the
extracted netlist at the second slew and load, the hand-written deck gave a
cell_rise of 102.815 ps and a rise slew of 84.21 ps, against 102.829 ps and
84.84 ps in the typical Liberty.
