# Hold repair on the write inputs

## What failed

After clock tree synthesis the routed `trim_ctrl` missed hold at 8 endpoints, worst by 1.83 ns at `write_pending` with 9.5 ns in total (`make flow`, `4_1_cts.log`). Every failing path started at `trim_we` or `trim_code`, and one more at the synchroniser's output `reset_sync[1]`, which releases the asynchronous resets of the write-clocked registers.

## Cause

The SDC lets the chip change `trim_we` and `trim_code` right at the falling edge of `clk_gated` (input delay `-min 0`). The registers see that edge 1.7 ns to 2.1 ns later at ss, -40 C, because the tree runs through the inverter that recovers `clk` and through the write gate `clk_write`, and the tree builder balances the free-running registers and the gate's latch against the gated ones with four delay buffers ahead of them. With data arriving at the pin on the edge and the clock arriving 2 ns after it, no input path can meet hold without added delay. The synchronised reset reaches the write-clocked registers through a shorter branch than their clock, so its removal check failed the same way.

## Fix

The constraint stays as it is, and the flow's own hold repair was let to do its work. It inserted 14 `dlygate4sd3_1` cells, two on each write input, one more on `trim_we` and one on the synchronised reset, with a hold margin of 0.1 ns (`HOLD_SLACK_MARGIN`) at both corners. After routing, the least hold slack is 0.307 ns at the slow Liberty and 0.115 ns at the fast one, and the pins may change up to 0.19 ns before the edge at fast (`trim_code_hold_fast_ns`).

The delay on `trim_we` moves its arrival at the gate's latch 0.16 ns past the latch's opening at the slow corner, so the latch borrows and OpenSTA reports that path, the worst setup path there, with a slack of exactly 0. The borrowed time is charged to the latch's output, whose clock-gating check at `clk_write`'s AND gate still meets with 7.97 ns. The same half-cycle path, from the latch's opening (the rising edge of `clk_gated`) to that AND gate, limits `fmax_slow_mhz` (167.8 MHz), because the latch's clock arrives 1.1 ns after the gate's at that corner. OpenSTA's own `report_clock_min_period` counts only full-cycle register paths and gives 94 MHz, which is why the bench searches the period with every check instead.

Delay buffers are the price of a clock tree 2 ns deep in a block of 17 registers and one latch. A tree that left the latch and the free-running registers unbalanced would need less hold repair on the inputs but more on the synchronised reset. The delay buffers stayed when the tree builder was asked for none (`-delay_buffer_derate 0`), so this flow keeps them.
