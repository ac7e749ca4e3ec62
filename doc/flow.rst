Controller flow
===============

The SAR controller `lipreg_ctrl` (rtl/lipreg_ctrl.sv) is placed and routed by
the stock OpenROAD flow (ORFS under `FLOW_HOME`, platform sky130hd). We run it
with `flow/run.sh`, which the flow bench of signoff/lipreg.toml calls once at
tt and which `make flow` runs into build/flow. The script takes the RTL as it
stands, runs ORFS up to the final report and the GDS, checks the flattened GDS
with Magic's full DRC deck, and prints three figures that
scripts/flow_figures.py reads from the reports.

Results
-------

The figures come from the flow bench of the sign-off run of this revision
(`signoff run signoff/lipreg.toml`), whose reports lie in
build/signoff/lipreg/spec/flow/tt/flow. The bench took about 2 minutes of
wall time on 2 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Printed
     - Row
   * - setup_slack_ns (cmp to code[3])
     - 296.05
     - 298.78
     - 296.05
     - at least 0
   * - recovery slack, ns (rst_n to keep_sync[0])
     - 497.69
     - 499.03
     - in setup_slack_ns
     -
   * - hold_slack_ns (bias_en to itself)
     - 0.834
     - 0.231
     - 0.231
     - at least 0
   * - removal slack, ns (rst_n to valid)
     - 0.830
     - 0.319
     - in hold_slack_ns
     -
   * - violations
     -
     -
     - 0
     - at most 0
   * - leakage_ua, ff, 100 C, 1.95 V
     -
     -
     - 1.12
     - at most 1.6 (power_down_logic_hot)

The router reported no violation and the antenna check no net, and Magic
found no error in the GDS. The routed netlist holds 32 flip-flops among 176
standard cells (fill and tap cells aside) on a die of 68.9 by 68.9 um.

Figures
-------

- violations is the sum of the detailed router's violations in
  5_route_drc.rpt (which must agree with the count in 5_2_route.json), the
  nets that fail the antenna check after routing (5_2_route.json), and the
  errors of Magic's full DRC of the flattened 6_final.gds.
- setup_slack_ns and hold_slack_ns are the worst of the slow and fast corners
  in 6_corners.rpt, which POST_FINAL_REPORT_TCL writes with `report_checks`
  on the extracted layout. Each corner reports the worst path of each group,
  so recovery counts as setup and removal as hold.
- The report must show an empty `check_setup`, a time unit, and every path
  with its corner. Otherwise the script fails.
- leakage_ua is the total leakage that OpenSTA's `report_power` gives for
  the routed netlist (6_final.v) with the kit's ff, 100 C, 1.95 V Liberty,
  divided by 1.95 V. The controller stays powered in power-down to keep the
  code, and d_cosim draws no current, so this is the logic's share of the
  power-down current. The Liberty's leakage is per cell and not per state.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - CORNERS
     - slow fast
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib from the PDK
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib from the PDK
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.55
   * - HOLD_SLACK_MARGIN
     - 0.2 ns
   * - SKIP_CTS_REPAIR_TIMING
     - 1, with the repair in POST_CTS_TCL
   * - DONT_USE_CELLS
     - the platform's list, plus a2111oi_0, buf_16, clkdlybuf4s15_1 and
       clkdlybuf4s18_1
   * - NUM_CORES
     - 2

The libraries are the kit's nearest to the ends of the controller's supply
(1.62 to 1.98 V) and temperature (0 to 85 C). The tree is built before the port delays are known, so POST_CTS_TCL sets
`::clock_tree_built`, reads the SDC again and only then repairs timing and
legalises. The tie cell (conb_1) gets one site of padding on each side at
every legalisation, because it can break npc.2 beside some cells. The four
extra cells are left out because the platform's GDS of them breaks licon.8a
in Magic (doc/failures.rst).

Constraints
-----------

flow/lipreg_ctrl/constraint.sdc sets the 1 MHz clock with an uncertainty of
0.2 ns for setup and 0.05 ns for hold, and a derate of 0.95 early and 1.05
late on cells and nets. Every input is driven by sky130_fd_sc_hd__buf_2 and
every output carries 10 fF. Port delays count from the mean clock arrival at
the registers (signoff's sdc.tcl), so after the tree they follow its latency.

.. list-table::
   :header-rows: 1

   * - Port
     - Max (ns)
     - Min (ns)
     - Reason
   * - cmp
     - 700
     - 0
     - the latch is strobed while clk is low
   * - rst_n, en, keep
     - 500
     - 0
     - half a cycle from the system
   * - all outputs
     - 600
     - 0
     - STROBE gates strobe_en with clk low

rst_n and en together clear the enable synchroniser, the synchroniser's
output clears the sequencer, and rst_n alone clears the kept code. These
clears are timed by recovery and removal checks against clk.

Not run
-------

- The flow's own KLayout DRC (`make drc`), because its deck fixes four
  threads. Magic's full deck covers the GDS instead.
- The flow's LVS, which fails as installed.
- Timing with parasitics per corner. OpenRCX extracts one set, so the slow and
  fast corners differ in their libraries alone.
- A simulation of the routed netlist. The controller is simulated as RTL in
  d_cosim.
