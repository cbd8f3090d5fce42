Layout of the calibration controller
====================================

The controller ``cal_ctrl`` goes from its SystemVerilog to a routed block through the kit's stock
OpenROAD flow on the ihp-sg13g2 platform. ``flow/run.sh`` runs the flow's ``finish`` target with
``flow/config.mk`` and ``flow/constraint.sdc``, and then the kit's KLayout DRC deck on the final
GDS. It takes the work folder as its argument and writes everything there, by default under
``build/flow`` (``make flow``). The command bench ``bench/flow.py`` runs the script in its own run
folder and prints the figures that the rows flow_setup_slack, flow_hold_slack and flow_routing
judge.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Constraint
     - Value
     - Reason
   * - clock on clk
     - 100 ns
     - the channel's 10 MHz clock
   * - clock uncertainty
     - 0.5 ns setup, 0.1 ns hold
     - jitter of the outside clock
   * - input delay, cmp and rst_n
     - 20 ns late, 0 ns early
     - the comparator decides within 10 ns of its own clock edge, which the controller launched
       one period before the sample
   * - output delay, all outputs
     - 90 ns late, 0 ns early
     - every control settles within 10 ns of its edge, cmp_rst from the falling edge
   * - input drive, output load
     - sg13g2_buf_1, 50 fF
     - a small gate such as the comparator's output latch, and the wires and switch gates of the
       analog blocks
   * - derate
     - 0.95 early, 1.05 late
     - on-chip variation

rst_n is timed like cmp, so the recovery and removal of its release are checked. The port delays
count from the clk port and not from the registers' clock arrival, so the latency of the clock
tree (0.1 to 0.4 ns) comes out of the port budgets. Timing repair therefore stays in the flow's
own clock tree step, and the SDC is not read again once the tree is built.

Settings
--------

The flow times and repairs two corners at once (CORNERS = slow fast). The slow corner is the
kit's 1.08 V, 125 C Liberty and the fast corner its 1.32 V, -40 C Liberty, which lie beyond both
ends of the channel's temperature range. Hold repair works to a margin of 0.1 ns
(HOLD_SLACK_MARGIN), which leaves the hold slack positive after extraction.

The settings that this kit needs are these.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Reason
   * - CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100
     - The Liberty fanout limit of 8 holds on the clock tree as well.
   * - MAKE_TRACKS (``flow/make_tracks.tcl``)
     - The platform's routing tracks miss the cells' grid. Metal1 to Metal5 get a pitch of
       0.48 um in x and 0.42 um in y.
   * - FASTROUTE_TCL (``flow/fastroute.tcl``)
     - The global router keeps 30 % of every layer's capacity in reserve.
   * - FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
     - The platform's list also holds decap cells. They are left out, as the sign-off tool's
       notes on closing advise for this kit (section ihp-sg13g2), although a run with them was
       also free of router and DRC errors.
   * - SYNTH_HDL_FRONTEND = slang
     - Yosys reads the SystemVerilog through its built-in read_slang.
   * - CORE_UTILIZATION = 45, PLACE_DENSITY = 0.7
     - The block routes without violations at this density. At 30 % the die measured 138.8 um a
       side with the same slack. The 17.5 um core margin for the supply rings is the platform's.
   * - POST_FINAL_REPORT_TCL (``flow/corner_slack.tcl``)
     - The flow's own report gives the worst slack over both corners in one session. This step
       reports each corner alone, on the extracted parasitics.

The kit's DRC deck runs without its global density rules (``densityRules=false``). Those rules
judge the fill of a whole chip, Activ and GatPoly included, which the flow does not fill. With
them the routed block gives one error for each of the 15 density rules and no other error. The
flow's own ``drc`` target cannot leave them out, so the script runs KLayout itself. The flow's
``lvs`` target fails on this installation and is not used.

Figures
-------

The bench reads three figures from the run folder.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Source
   * - setup_slack_ns
     - worst of every path group (setup and recovery) at the slow and fast corners
   * - hold_slack_ns
     - worst of every path group (hold and removal) at the slow and fast corners
   * - violations
     - the detailed router's last violation count, the nets that break the antenna rule after
       detailed routing, and the errors of the KLayout deck

A missing report, an unreadable line or a flow that stops makes the bench fail.

Results
-------

The run ``signoff sim signoff/channel.toml flow -j 1 --out build/sim_flow`` took 107 s of wall
time on one to two threads and gave these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - slow
     - fast
   * - setup slack
     - 8.43 ns
     - 9.06 ns
   * - hold slack
     - 0.38 ns
     - 0.09 ns
   * - recovery slack
     - 28.65 ns
     - 29.16 ns
   * - removal slack
     - 0.58 ns
     - 0.17 ns

The worst setup paths end at the outputs, whose budget is the 10 ns after the clock edge. The
worst hold path is the done register's own feedback at the fast corner. The worst path between
registers, the half period into cmp_rst, has 48.3 ns of setup slack at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - die
     - 119.8 by 119.8 um
   * - core
     - 84.5 by 83.2 um, 51 % filled by cells
   * - cells
     - 250: 30 flip-flops, 176 logic cells, 12 clock-tree cells, 32 timing repair buffers
   * - fill cells
     - 989
   * - wire length
     - 5159 um
   * - violations
     - 0 (router 0, antenna nets 0, KLayout deck 0)
