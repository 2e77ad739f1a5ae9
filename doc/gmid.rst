Sense-amplifier bias and gm/ID design
=====================================

The input pair of every sense amplifier is biased at a fixed inversion coefficient by a specific current extractor ("Analog Integrated Circuits Design using the Inversion Coefficient", section 1.2.3). Every NMOS of the extractor is built from one unit device (W 2.5 um, L 0.5 um), so its current Ib follows the specific current per square of that unit. The input pair is sized by ratio from the extractor's M1 at the same length (section 1.2.4), which fixes its inversion coefficient without reference to the threshold voltage. Its gm/ID then follows the continuous expression with velocity saturation of section 1.3.1 and scales as 1/T.

Extractor
---------

M1 and M3 (K = 4) work in weak inversion and set VR = UT·ln K across M7. M7 (two strings of four units, A = 2) conducts in its linear region with its gate on the diode M9 (four units in series). For this connection the exact form of section 1.2.3 is

   Ib = Ispec9·(A·ln K / 2)²·(1 + sqrt(1 − 1/A))²,

which gives IC9 = 5.6 and tends to Ispec9·(A·ln K)² for large A. A PMOS mirror copies Ib into the bias diode (one tail unit, W 2.5 um, L 2 um), which drives nbias for the eight tail mirrors.

The start-up circuit is supplied from vdds alone. Two PMOS injectors feed n1 and vg while node st is low. A mirror copy of Ib pulls st high against a weak pull-down (W 0.15 um, L 10 um, under 1 uA at ff_hot), which turns the injectors off. Both gates must be fed, because current into n1 alone leaves M7 off, so vr floats up and M3 never conducts.

Input pair
----------

Each input device carries N·Ib with N = 3, and the tail holds 2N = 6 units. MARGIN switches the gates of three units from nbias to VSS through an NMOS pass device and pull-down, so the tail current halves and nbias is not loaded.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Pair W/L
     - 7.5 um / 0.5 um = N·(IC1/ICx)·W1/L1 with W1/L1 = 40
   * - IC1 from the extractor's equations
     - 0.175
   * - ICx by geometry, N·IC9·(W9/L9)/(Wx/Lx)
     - 1.40
   * - Loads
     - rppd, W 1 um, L 40 um (10.35 kOhm), ID·R 0.245 V at tt
   * - Tail at tt, 27 C
     - 47 uA

The pair sits at IC 2.27 at tt instead of 1.40. The extractor's M3 runs with a larger drain voltage than M1 (0.59 V against 0.26 V), and at L 0.5 um its Early voltage is near 1 V, so VR reads 56 mV instead of UT·ln 4 = 36 mV. The tail units see 0.77 V against 0.41 V on the bias diode. The design value of gm/ID·T/300 is therefore taken at the IC that the extractor sets at tt, and the deviation row measures how well that IC holds over corners and temperatures.

gm/ID script
------------

``tclsh scripts/gmid.tcl`` runs ngspice on ``scripts/gmid_sweep.sp`` at tt and 27 C: a gate sweep of the unit device with its drain at 0.6 V, and the operating point of one input pair at balance with the bias block. It extracts n from the weak-inversion plateau of gm/ID, then Ispec and λc by least squares of the normalized gm/ID against the continuous expression between 0.15 and 0.9 of the plateau. It writes ``benches/gmid_design.inc``. The procedures ``gmid::read_sweep``, ``gmid::fit``, ``gmid::gm_over_id``, ``gmid::output_conductance`` and ``gmid::load_factor`` are tested by ``tests/gmid.test`` on synthetic curves and on bad input.

Results of ``tclsh scripts/gmid.tcl`` (tt, 27 C):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Script (expression)
     - ngspice operating point
   * - n
     - 1.216
     -
   * - Ispec per square
     - 0.695 uA
     -
   * - λc
     - 0.00 (no measurable velocity saturation at L 0.5 um)
     -
   * - Pair IC
     - 2.27 (ID over Ispec)
     - 2.30 (from the operating point's gm/ID)
   * - Pair gm/ID
     - 15.24 /V
     - 15.18 /V
   * - 1 + gds·R of the pair
     -
     - 1.27
   * - Design gm/ID·T/300
     - 15.25 /V
     -

gmid testbench
--------------

The testbench ``benches/gmid.sp`` holds the bias block and eight sense amplifiers, with instance 0 measured at balance (both data lines at VDD through a kit resistor and 50 fF) and MARGIN low. gm/ID is −d ln((VDD−VOP)/(VDD−VON))/dVd at Vd = 0 with Vd = v(dl) − v(dlb), from a ±1 mV step. The sign is negative because the dl device drives VON. The loaded value is multiplied by R/Rout, where Rout is the differential resistance at VOP and VON from ±0.2 uA injected with the pair on, and R the same with the pair's gates at ground. The testbench prints gmid_t_dev_pct only when MARGIN high gives a tail ratio of 0.45 to 0.55 and moves nbias by less than 1 %. The tail current is taken from the load drops over R, so the latch's supply current does not enter.

Known deviations
----------------

The pair's gds·R is 0.13 to 0.36 at most corners and temperatures, above the 10 % aimed for, because the Early voltage of sg13_lv NMOS at L 0.5 um is about 1 V. The testbench corrects for it, and the correction exceeds 2 at ff_hot and 85 C, where the pair leaves saturation and no figure is printed.

The extractor's current rises with the supply, by about 17 % for 0.12 V at tt (5.99, 7.26 and 8.53 uA at 1.08, 1.20 and 1.32 V), because the drain of M3 follows VDD. This moves the pair's IC with the supply and process, and gmid_t_dev_pct leaves the ±15 % limit at ss_cold (+19.5 % at −40 C) and ff_hot (−18.8 % at 27 C, no figure at 85 C).
