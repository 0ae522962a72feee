Logic flow
==========

The sequencer (``rtl/sequencer.sv``) is placed and routed as standard cells by the kit's stock
OpenROAD flow (ORFS, ``$FLOW_HOME``) on the ihp-sg13g2 platform. ``flow/flow.py`` runs the flow in
``build/flow``, times the routed database once at the slow and once at the fast Liberty corner, and
prints the figures of the signoff bench ``flow`` (``make flow`` runs it alone). The bench has no
corners of its own, so its rows are listed at tt.

Set-up
------

``flow/config.mk`` reads the RTL through Yosys' built-in slang front end and keeps the platform's
defaults except for the settings below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow (1.08 V, 125 C), fast (1.32 V, -40 C)
     - the flow repairs setup and hold at both corners, not at one
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired to 0.1 ns rather than to zero
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 also binds the clock tree
   * - MAKE_TRACKS (``flow/tracks.tcl``)
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cell grid
   * - FASTROUTE_TCL (``flow/fastroute.tcl``)
     - layer adjustment 0.3
     - global routing keeps 30% of each layer free, against the platform's 5%, for the detailed router
   * - FILL_CELLS
     - sg13g2_fill_1 to sg13g2_fill_8
     - no decap cells
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL (``flow/post_cts.tcl``)
     - 1, repair after the tree
     - timing is repaired with the tree's propagated latency
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.6
     - room for the 68 pins along the edge and for the repair buffers

The clock tree's buffers and nets are named after the clock port's bit (``in_vec[0]``). OpenSTA did
not find these names again in the extracted SPEF (STA-1650 warnings), which left the whole tree
without parasitics in the final timing. ``flow/post_cts.tcl`` therefore replaces their brackets with
underscores before repair.

Constraints
-----------

``flow/sequencer.sdc`` constrains the 32 MHz bench clock (31.25 ns) on ``in_vec[0]``. Registers on
the rising edge and registers on the falling edge feed each other and the phase gates, so every path
between the two edges, and from either edge to an output, is timed over half a period (15.625 ns)
from the clock's own waveform, with no exception. The setup uncertainty of 0.3 ns covers the bench
clock's jitter and duty-cycle error, which shorten these paths. A 5% derate (0.95 early, 1.05 late)
applies to every cell and net delay, on data and clock paths. After the tree is built the clock is
propagated.

.. list-table::
   :header-rows: 1

   * - Port
     - Constraint
     - Reason
   * - outputs (``out_vec``)
     - settled 3 ns after either clock edge, 0.15 pF each
     - they drive switch gates and level shifters, whose non-overlaps are whole half ticks; rst,
       chop and chopb drive the most gate (6.2 um² of thin oxide each, with 30 fF of wire)
   * - decision (``in_vec[2]``)
     - 1 to 31.25 ns after the rising edge that raises cmp, read two ticks later
     - the comparator has tick 14 to decide and the bit register loads at the start of tick 0
       (setup multicycle 2, hold at the launching edge)
   * - rst_n (``in_vec[1]``)
     - 7.8 ns after a falling edge, no timing to the outputs
     - the benches release reset a quarter tick after a falling edge (recovery and removal are
       checked); assertion is asynchronous
   * - fb_en, cint, cfb (``in_vec[3]`` to ``in_vec[14]``)
     - at most one tick to any register or output, no hold check
     - static while the logic runs
   * - every input
     - driven by sg13g2_buf_4
     -

Figures
-------

Each corner is timed in its own OpenROAD session (``flow/corner.tcl``, run through the flow's
``make run``) that loads that corner's Liberty, ``6_final.odb``, the SDC that the flow wrote with it
and the parasitics that OpenRCX extracted from the routed database (``6_final.spef``, one extraction
for both corners). The script fails if the flow or a session fails, if a report is missing, or if a
figure can't be read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - flow.route_violations
     - the detailed router's last violation count in its log, which must equal the flow's metric
       ``detailedroute__route__drc_errors``; the DRC report must be empty exactly when it is zero
   * - flow.derate_pct
     - the smallest early or late derate on cell and net delays, data and clock, in the SDC that the
       timer writes back after reading the constraints; any delay left underived counts as 0%
   * - flow.slack_slow_ns, flow.slack_fast_ns
     - the smaller of the worst setup and hold slack (recovery and removal included) at that corner;
       every driver must carry parasitics except the clock tree's two dummy loads, which drive no net

Results
-------

From ``signoff sim signoff/dilate_loop.toml flow --corner tt`` of commit 86eca9a (run folder
``/work/runs/flow_sim``), on the extracted routed layout of the logic:

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Value
     - Worst path
   * - flow_routing (0)
     - 0 violations
     - 10 after the first routing iteration, 0 after the second
   * - flow_derate (at least 5%)
     - 5%
     -
   * - flow_slack_slow (at least 0 ns)
     - 0.407 ns
     - hold of ``decided`` onto itself; worst setup 0.945 ns, dump_e to ``out_vec[23]`` (dn_nb) at
       the falling edge
   * - flow_slack_fast (at least 0 ns)
     - 0.141 ns
     - hold of ``decided`` onto itself; worst setup 1.970 ns on the same output path

The layout holds 184 cells (28 flip-flops, 7 clock buffers, 71 port and repair buffers) in 2591 um²,
37% of a 120.5 um square die's core. Recovery and removal of rst_n had 6.54 and 7.93 ns at the slow
corner. The flow's own two-corner report gave the same worst setup and hold slack (0.94 and 0.14 ns).
The run took 100 s of wall time and 119 s of CPU time with two threads, on the shared machine.
