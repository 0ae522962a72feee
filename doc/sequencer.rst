Logic testbenches
=================

The logic (rtl/sequencer.sv) divides the 32 MHz bench clock into 32 half ticks of 15.625 ns a period,
using both clock edges, and makes every switch phase, its complement, the bit register, the gating of
the held bit into up, dn and iso, and the trim codes with their complements. Two testbenches in tb/
run it in Icarus (``iverilog -g2012``), and benches/sequencer.py runs both as the command bench
``sequencer`` with no corners.

Phase table
-----------

The self-checking testbench holds every output to the table below in every period, half tick by half
tick. The numbers are written out in tb/sequencer_tb.sv as each phase's rising and falling half tick,
apart from the RTL's register windows. They are the plan's Timing table in half ticks, with the moves
that doc/design_notes.rst records: rst releases at half tick 3 instead of 4, the pulsed side's
pull-down closes at dump and the precharge takes half tick 1, the sense edge and the fall of sns come
a half tick after the reset and sensed samples, and the pull-up request ends at half tick 31 so that
the stator floats at vhv until dump. A range a to b means high from the start of half tick a to the
end of half tick b.

========================== ======================= ================ ==========================================
Output                     High at half ticks      Plan, in ticks   Note
========================== ======================= ================ ==========================================
dn_p, dn_n (dump)          0                       dump, 0          both pull-downs, the bit register loads
pre                        1                                        stators precharged from vpre
rst                        0 to 2                  0 to 1           three half ticks to the reset sample
cm1                        1 to 2                                   CMFB refresh
cm2                        4 to 31
iso                        2 to 15                 1 to 7
cds_r                      15 to 5                                  reset sample as it falls at 6
cds_s                      7 to 13                 cds, 3 to 6      sensed sample as it falls at 14
sns                        7 to 14                 3 to 6           falls while iso is on
int_s                      15 to 26                int, 7 to 13
int_r                      28 to 13
cmp                        28 to 31                14 to 15
chop                       turns at 28                              once a period, 0 after reset
up of the held bit's side  16 to 30                fb, 8 to 15      none in period 0 or with fb_en low
dn of the other side       17 to 31, then dump                      both sides when no pulse
bit, bitd                  whole period                             the bit decided in the period before
clr                        none                                     high in reset only
========================== ======================= ================ ==========================================

A held bit of 1 drives up_n and a held bit of 0 drives up_p (doc/signs.rst). In the period that
follows a reset the held bit is 0 and no pull-up closes, because no decision has been made yet.

Self-checking testbench
-----------------------

tb/sequencer_tb.sv samples every output 5 ns after each clock edge and checks each period once it is
complete. Each check counts at most one failure a period, and the first 40 failures are printed.

====================== =====================================================================================
Check                  Rule
====================== =====================================================================================
phase table            every output in the table above, at every half tick
edges                  phase outputs change on clock edges only (the trim codes pass straight through)
half-tick gaps         a pull-up and then iso or its own pull-down, cds_r and cds_s both ways, int_r and
                       int_s both ways, cm1 and cm2 both ways, cds_r and then sns
never together         iso and then a pull-up, a pull-down and then its own pull-up, up_p and up_n, pre
                       with iso or either pull-down, sns and then cds_r
order                  at least a half tick from rst release to reset sample, reset sample to sense edge,
                       rise of iso to sense edge, sensed sample to fall of sns, fall of sns to fall of iso,
                       sensed sample to int_s and end of int_s to cmp, and at least 7 half ticks (100 ns)
                       from sense edge to sensed sample
bit register           the bit decided in period n drives exactly one pull-up in period n + 1, holds the
                       other side's pull-down through fb, and is on bit and bitd for the whole period
first decision         no pull-up in reset or in the first period after it
complements            cm1b, cm2b, int_sb, int_rb, isob, up_pb, up_nb, dn_pb, dn_nb, bitdb, chopb, clrb
trim codes             cint and cfb outputs and their complements equal the codes applied, changed every
                       period from a seeded pseudo-random source
reset state            pull-ups off, pull-downs on, iso and pre off, bit cleared, clr on, cmp off, no unknown
coverage               800 periods checked, at least 100 pulses of each bit and 100 periods with fb_en low
====================== =====================================================================================

The gaps around the force pulse that the level shifters make (iso to pull-up and pull-down to
pull-up) need only that the two are never high together in the logic. The pull-up to pull-down gap
is a half tick of the logic, and the testbench requires it. rst, cds_s, cds_r, sns, cmp and pre have
no complement output.

The decision comes from tb/decision_source.sv, a stand-in for the comparator that draws one seeded
pseudo-random bit a period and changes it 1 to 58 ns after cmp rises. It is unknown until the first
cmp, as a latch at power-up. Its ports are the logic's output vector in and the decision out, so the
cycle-based loop model can take its place.

The run has five segments. Each begins with reset asserted off the half-tick grid during a force
pulse and held for two periods, and the first starts with every register unknown.

======= ================================== ============== ===============================
Segment Reset released                     Periods        fb_en
======= ================================== ============== ===============================
0       5 ns after a rising edge           300            1, 0 from 150, 1 from 225
1       a quarter tick after a falling     200            0, 1 from 100
        edge, as in the loop bench
2       1 ps before a rising edge          100            1
3       1 ps after a falling edge          100            0, 1 from 50
4       1 ps before a falling edge         100            1, 0 from 60
======= ================================== ============== ===============================

Reset test
----------

tb/sequencer_reset_tb.sv runs ten copies of the logic, each with its own reset and comparator
stand-in, from registers that Icarus leaves unknown. Reset is asserted off the grid and released
15.625/4 ns before, 1 ps before, exactly on, 1 ps after and 15.625/4 ns after a rising edge (cases 0 to
4) and a falling edge (cases 5 to 9). Every output is checked 1 ps after the assertion and four times a
half tick, never on an edge, until six periods after the release. The figure counts the outputs of
each case that were ever neither 0 nor 1 in that window. The test also counts the cases whose outputs were
unknown before reset, and benches/sequencer.py fails unless all ten were.

Figures
-------

These come from ``signoff sim signoff/dilate_loop.toml sequencer --corner tt`` of commit 0d7932e, an
RTL simulation in Icarus with no analog part.

============================ ======= ========== =====================================
Figure                       Value   Limit      Note
============================ ======= ========== =====================================
sequencer.failures           0       0
sequencer.unknown_outputs    0       0          ten cases
sequencer.periods            800                265 with fb_en low, 532 pulses
============================ ======= ========== =====================================

The first run of the bench (commit 64afa82) gave 3 failures, one fault of the logic in segments 1, 2
and 3: ``rst high at 1-2, expected at 0-2`` in period 0. Reset cleared the register that sets rst's
falling-edge half (rst_o) to 0, while every other falling-edge register resets to its level at half
tick 31, where rst_o is 1. When reset was released in the half tick before a rising edge, no falling
edge set rst_o before period 0 started, so rst rose at half tick 1 and the front end's first reset
lasted two half ticks instead of three. The loop, pulse_area and ota_ac benches release reset a
quarter tick after a falling edge, so their first period had this. rst_o now resets to 1 (commit
0d7932e), and rst_e still holds rst low during reset.

Planted fault
-------------

tests/faults/pullup_meets_dump.patch lets the pull-up request run to the period's end, as the first
timing of the feedback path did, so the pulsed side's pull-down closes on the half tick at which its
pull-up opens. Its [[fault]] entry names sequencer_bench. In a patched copy the bench gave 1063
failures (``signoff sim`` of commit 64afa82 with the patch applied), the pull-up's half ticks and the
pull-up to pull-down gap in every period with a pulse, besides the three failures of the first period's
rst. With rst_o reset to 1, the same patch gave 1060 failures (a copy of the logic edited by hand,
before commit 0d7932e).
