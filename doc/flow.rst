SAR control place and route
===========================

``sar_ctrl`` is placed and routed on sky130_fd_sc_hd by the stock OpenROAD
flow scripts (``flow/run_flow.sh``, configuration ``flow/config.mk``,
constraints ``flow/sar_ctrl.sdc``). The ``flow`` bench of CI
(``flow/flow_bench.sh``, also ``make flow``) runs it in ``build/flow/`` and
prints the worst setup and hold slack of the routed block over the slow and
fast corners, and the detailed router's last violation count.

In the run of ``.ci/run`` on a clean clone of commit 7dc39e2, the routed
block had a worst setup slack of 2.749 ns (slow corner, trk_lo against its
5 ns budget), a worst hold slack of 0.165 ns (fast corner, the removal check from the
second reset synchronizer flop to the cycle counter) and no routing
violation. The flow took 97 s on two threads.

Corners and margins
-------------------

The flow times two kit views at once:

- slow: ``ss_n40C_1v60``, the view nearest the converter's ss_cold corner
  (1.62 V, -40 C), and slower than ss at 100 C;
- fast: ``ff_n40C_1v95``, whose flop clock-to-output is shorter than at
  100 C, so it is the harder one for hold.

Every cell and net is derated by 5 % (0.95 early, 1.05 late), and hold is
repaired with a 0.1 ns margin. Timing is repaired after the clock tree with
the SDC read again, so that the port budgets count from the registers' mean
clock arrival.

Port budgets
------------

================  ==================================================================
Port              Budget
================  ==================================================================
clk               125 ns (8 MHz), driven by a clkbuf_4 as in the converter.
comp              Settles 3 ns after the rising edge (the SR latch, a nand2_1), and
                  is taken by the falling-edge trial flops.
rst_n             At most 5 ns to both synchronizer flops, no hold check.
az, trk_lo        Switch within 5 ns of their rising edge (trk_lo also of its
                  falling edge).
trk_msb, dac      Switch within 5 ns of the falling edge.
stb_en            Settles 2 ns before the next rising edge and holds until clk has
                  fallen, since it gates the latch clock in an and2.
data, done        Settle 2 ns before the next rising edge, 10 fF each.
================  ==================================================================

The output loads are the kit Liberty input capacitances of the gates that
each output drives in ``ctlgen``, the bit drives and the group drives.

Limitations
-----------

The flow's final report extracts one typical RC for both corners, not the
highest RC at the slow corner and the lowest at the fast one. The routed
block is not merged with the analog cells, and the analog benches run
``sar_ctrl`` through d_cosim, whose outputs all move 3.0 ns after the clk
pin at every corner, as late as the routed logic moves trk_lo at the slow
corner (the worst setup path of the final report). The power bench runs
the Yosys netlist as kit cells, without the flow's clock tree and port
buffers.

Two flow settings differ from the defaults. ``buffer_ports`` would pick a
delay cell, clkdlybuf4s15_1, for every port, which adds about 0.5 ns to each
output at the slow corner, so the flow is given buf_2. The flow reads the
clock period for abc from the SDC by pattern matching and finds the Tcl
variable, so ``ABC_CLOCK_PERIOD_IN_PS`` is set to 125000.
