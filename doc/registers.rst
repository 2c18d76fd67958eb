.. ----------------------------------------------------------------------------
.. registers.rst        Control logic ports, sequence and registers
.. ----------------------------------------------------------------------------

pll_ctrl (rtl/pll_ctrl.sv) runs from clk_ref divided by two (62.5 MHz, one
logic cycle is two reference cycles). Calibration starts by itself when reset
is released, because the enable bit resets to 1. The frequency counter counts
every rising and falling edge of fbi and fbq in four 3-bit Gray counters,
which are read through two-flop synchronisers. A window of 128 reference
cycles therefore reads 512 at 4.000 GHz, and one count is 7.8125 MHz. The
flags late and early are synchronised in the same way. Every analog control
is driven straight from a flop and changes only on a logic clock edge.

Ports
~~~~~

The logic connects to the top-level pins of cells/pll_top.sp as below.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - 125 MHz reference
   * - rst_n
     - input
     - asynchronous reset, active low, released on clk_ref; held low for
       0.2 ms after vdd is settled (section 5.1)
   * - reg_we, reg_addr[2:0], reg_wdata[7:0]
     - input
     - register write, sampled on the rising edge of clk_ref
   * - reg_rdata[7:0]
     - output
     - the addressed register, combinational from reg_addr, valid 6.4 ns after the
       rising edge of clk_ref (1.6 ns left of the period)
   * - fbi, fbq
     - input
     - 125 MHz feedback from div4, asynchronous, fbq 90° after fbi
   * - late, early
     - input
     - phase-window flags from pfd, asynchronous levels
   * - en, rst_div
     - output
     - bias enable; divide-by-four reset, high to reset
   * - band[3:0], mode
     - output
     - bank code (band 0 is the highest frequency); 0 dual-tank, 1 fallback
   * - kp[5:0], ki[4:0]
     - output
     - pump codes
   * - preset_p[1:0], preset_i[1:0]
     - output
     - filter presets, 00 released
   * - lock, loss_of_lock, cal_fail
     - output
     - status, as in register 0x4

Sequence
~~~~~~~~

The states below run in order from reset. A calibration window is 6 logic
cycles of settling followed by 64 logic cycles of counting. Because the
counter reaches the window through its synchronisers, the counted interval
ends 2 logic cycles before the next change of band or preset, and starts
64 ns after the previous one.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Reference cycles
     - Controls
   * - IDLE
     - 0
     - 2 to 4 after reset
     - en low, rst_div high, presets vcm and v_mid
   * - BIAS
     - 1
     - 32 (0.256 µs)
     - en high, rst_div high, presets vcm and v_mid
   * - SEARCH
     - 2
     - 700 (5 windows, 5.600 µs)
     - rst_div low, presets vcm and v_mid, band under trial
   * - TRIM
     - 3
     - 294 (2 windows and a 7-cycle division, 2.352 µs)
     - vtune_p at vp_lo then vp_hi, vtune_i at v_mid
   * - ACQUIRE
     - 4
     - 68 to 500 (4.000 µs)
     - presets released, Ki doubled to at most 31
   * - LOCKED
     - 5
     -
     - presets released, trimmed Ki
   * - HOLD
     - 6
     -
     - presets released, the last codes kept

Reset to the start of ACQUIRE takes 8.23 µs, so lock follows at 8.8 µs at
the earliest and at 12.2 µs if the loop settles just inside the timeout.

The search is a binary search of the band code, MSB first from band 8. A
count above 512 means too fast, so the bit stays set. The last kept trial r
and the last dropped one, r + 1, then bracket 512. The fifth window reads
r + 1 again, now with settled presets, and the band that reads nearer 512 is
kept, the search result on a tie. When no trial is kept, band 0 has not been
read, so the fifth window reads band 0 and compares it with band 1.

The trim reads n_lo at vp_lo and n_hi at vp_hi, and dn = n_hi − n_lo keeps
its sign. It sets Kp = round(32 · n0 / dn), computed as
(64 · n0 + dn) div (2 · dn), and Ki = min(31, (Kp + 1) div 2). The
parameter n0 = 25 is the count step at which Kp 32 gives the nominal
bandwidth. Section 6.3 lists the Kp that the trim sets and the bandwidth
that results at each corner in both modes. With n0 = 31 an earlier model
run, whose proportional table held only the three trim points, read 4.8 MHz
at tt, near the upper limit.

ACQUIRE declares lock after 32 consecutive logic cycles with late and early
both clear. In LOCKED, lock is lost when 4 of the last 32 logic cycles are
flagged, or when a window of 32 logic cycles (64 reference cycles) reads
outside 256 ± 4. Back-to-back windows run throughout LOCKED.

cal_fail is set, and the sequencer waits in HOLD, when any of the following
holds:

* the chosen band reads outside 512 ± 5;
* dn is below n0/4, that is dn ≤ 6 or negative;
* Kp falls outside 8 to 63 (it is held at the nearer end);
* ACQUIRE runs 250 logic cycles (4.000 µs) without lock.

HOLD keeps the loop closed on the last codes with lock low. It never retries
by itself, so a calibration that cannot succeed does not repeat without end.
A start, a mode change, clearing and setting enable, or reset starts again
from BIAS. After a loss of lock with auto_relock set, the sequencer restarts
from BIAS and runs the whole calibration, and loss_of_lock stays set.

Registers
~~~~~~~~~

The registers below are written through reg_we, reg_addr and reg_wdata and
read on reg_rdata. Writes to addresses 0x4 to 0x7 and to reserved bits are
ignored, and reserved bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 16 6 8 8 54

   * - Address
     - Name
     - Bits
     - Access
     - Reset
     - Description
   * - 0x0
     - enable
     - 0
     - RW
     - 1
     - 1 runs the PLL and calibrates; 0 powers it down (IDLE)
   * - 0x0
     - mode
     - 1
     - RW
     - 0
     - oscillator mode, 0 dual-tank, 1 fallback; a change restarts calibration
   * - 0x0
     - auto_relock
     - 2
     - RW
     - 1
     - restart calibration after a loss of lock
   * - 0x0
     - start
     - 3
     - W
     - 0
     - write 1 to restart calibration from BIAS; reads 0
   * - 0x0
     - clear_loss
     - 4
     - W
     - 0
     - write 1 to clear loss_of_lock; reads 0
   * - 0x1
     - band_override
     - 3:0
     - RW
     - 8
     - band used while band_override_en is set
   * - 0x1
     - band_override_en
     - 7
     - RW
     - 0
     - drive band_override at once, and skip the search in later calibrations
   * - 0x2
     - kp_override
     - 5:0
     - RW
     - 32
     - Kp used while kp_override_en is set
   * - 0x2
     - kp_override_en
     - 7
     - RW
     - 0
     - drive kp_override at once, and skip the trim in later calibrations
   * - 0x3
     - ki_override
     - 4:0
     - RW
     - 16
     - Ki used while ki_override_en is set, still doubled in ACQUIRE
   * - 0x3
     - ki_override_en
     - 7
     - RW
     - 0
     - drive ki_override in place of min(31, (Kp + 1) div 2)
   * - 0x4
     - lock
     - 0
     - RO
     - 0
     - the loop is locked
   * - 0x4
     - loss_of_lock
     - 1
     - RO
     - 0
     - lock was lost; held until clear_loss, start, a mode change or reset
   * - 0x4
     - cal_fail
     - 2
     - RO
     - 0
     - calibration failed; held until the next calibration starts
   * - 0x4
     - mode_active
     - 3
     - RO
     - 0
     - mode on the mode pin
   * - 0x4
     - state
     - 6:4
     - RO
     - 0
     - sequencer state, coded as in the sequence table
   * - 0x5
     - band
     - 3:0
     - RO
     - 8
     - band on the band pins, the search result unless overridden
   * - 0x5
     - count_error
     - 7:4
     - RO
     - 0
     - last window's count minus its target (512, or 256 in LOCKED), two's
       complement, saturated to −8 and +7
   * - 0x6
     - kp
     - 5:0
     - RO
     - 32
     - Kp on the kp pins, the trim result unless overridden
   * - 0x7
     - ki
     - 4:0
     - RO
     - 16
     - Ki on the ki pins, doubled in ACQUIRE
