Calibration and lock logic
==========================

``errant_ctrl`` starts the loop, picks the ring's band, trims the pump current and flags lock. It is
synthesisable SystemVerilog in ``rtl/``, one module a file, with an asynchronous active-low reset that is
released synchronously inside. Everything runs on REF, which is also the APB clock, except the two feedback
counters and the watchdogs, which run on FB. At reset release the logic enables the bias and the ring with
VCTRL forced to VMID and the detector held in reset, searches for the band whose FB count is nearest the
reference, counts FB at VCALLO and VCALHI with the divider at 8 to measure the ring's gain, sets ICODE from
that gain, and releases the loop. LOCK is set after a 64-cycle window with an exact FB count.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - ``errant_ctrl``
     - Top level. Reset synchronisers for REF and FB, the BAND and ICODE override multiplexers
   * - ``errant_sequencer``
     - Calibration states, the start and release waits, the latched N, and the registered controls to
       ``errant_top``
   * - ``errant_band_search``
     - Binary search of BAND, keeping the counted band nearest 64, and the one step the trim may ask for
   * - ``errant_gain_trim``
     - Settling waits and counts at VCALLO and VCALHI, the range check, the second trim in a neighbouring
       band, and a sequential divider for ICODE
   * - ``errant_lock_detect``
     - The count window across the two clocks, the lock decision, and the FB-clocked watchdogs
   * - ``errant_apb``
     - APB slave and registers

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - Port
     - Dir
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - REF, 250 MHz. Clocks the calibration logic and the APB slave
   * - ``fb_clk``
     - in
     - 1
     - FB from the divider. Clocks the feedback counters and the watchdogs
   * - ``rst_n``
     - in
     - 1
     - Asynchronous reset, active low. Release is synchronised to each clock by two flip-flops
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1
     - APB control
   * - ``paddr``
     - in
     - 8
     - APB byte address
   * - ``pwdata``
     - in
     - 32
     - APB write data
   * - ``prdata``
     - out
     - 32
     - APB read data, zero outside a read
   * - ``pready``
     - out
     - 1
     - Always 1 (no wait states)
   * - ``pslverr``
     - out
     - 1
     - Set in the access phase to an unaligned address or one above 0x1C
   * - ``div_n``
     - out
     - 5
     - Divide ratio N4..N0. The latched N, or 8 during the gain trim
   * - ``band``
     - out
     - 4
     - BAND3..BAND0. BAND_SET while BAND_OVR is set
   * - ``icode``
     - out
     - 6
     - ICODE5..ICODE0. ICODE_SET while ICODE_OVR is set
   * - ``force_vctrl``
     - out
     - 1
     - FORCE. High except while the loop is released
   * - ``vsel``
     - out
     - 2
     - VSEL1..VSEL0. 00 VMID, 01 VCALLO, 10 VCALHI
   * - ``pfd_rst_n``
     - out
     - 1
     - RSTB. Holds the detector in reset while VCTRL is forced
   * - ``enable``
     - out
     - 1
     - EN for the bias and the ring. Low in reset and while CTRL.EN is 0
   * - ``lock``
     - out
     - 1
     - LOCK
   * - ``cal_fail``
     - out
     - 1
     - CAL_FAIL, high in the failure state
   * - ``ref_lost``
     - out
     - 1
     - REF_LOST, sticky, from an FB-clocked flip-flop. Set in any state while EN is high

Every output comes from a flip-flop or from a multiplexer of flip-flops, except ``prdata`` and
``pslverr``, which decode the APB inputs, and ``lock``, which is the REF-side lock flag gated by the
watchdog's FB-side flag.

Registers
---------

Registers are 32 bits wide at word addresses. Unused bits read 0 and ignore writes. A write takes effect
in the access phase, and reads have no side effects.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 12 58

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - RW
     - 0x1
     - bit 0 EN. Bit 1 START, which restarts calibration on a write of 1 and reads 0. Bit 2 BAND_OVR.
       Bit 3 ICODE_OVR
   * - 0x04
     - DIVIDE
     - RW
     - 19
     - [4:0] N. Every write restarts calibration
   * - 0x08
     - BAND_SET
     - RW
     - 8
     - [3:0] band used while BAND_OVR is set
   * - 0x0C
     - ICODE_SET
     - RW
     - 16
     - [5:0] code used while ICODE_OVR is set
   * - 0x10
     - TRIM_K
     - RW
     - 946
     - [11:0] the trim constant K in sixteenths (946 is 59.125)
   * - 0x14
     - STATUS
     - RO, W1C
     - 0
     - bit 0 LOCK, bit 1 CAL_FAIL, bit 2 REF_LOST (write 1 to clear), bit 3 LOCK_FAIL, [7:4] band in use,
       [13:8] ICODE in use, [18:16] sequencer state
   * - 0x18
     - COUNT_LO
     - RO
     - 0
     - [9:0] FB count of the last trim window at VCALLO, doubled after a second trim
   * - 0x1C
     - COUNT_HI
     - RO
     - 0
     - [9:0] FB count of the last trim window at VCALHI, doubled after a second trim

N must be 10 to 19 for the product. Other values are stored and used, and a value whose target count
16N falls outside the trim counts of the band found and of its neighbour ends in the failure state.
LOCK_FAIL is set together with CAL_FAIL when the failure state was entered because three acquisitions in
a row gave up without lock. It reads 0 after a trim failure and clears when the failure state is left.

Calibration sequence
--------------------

The sequencer steps through the states below. Its outputs are registered from the next state, so EN,
FORCE, VSEL, RSTB and N change only on a REF edge and carry no decode glitch. Durations are in REF
cycles of 4 ns, measured in the logic bench with the tt ring table at N = 19 unless a range is given.

.. list-table::
   :header-rows: 1
   :widths: 6 11 8 7 7 7 6 14 34

   * - Code
     - State
     - EN
     - FORCE
     - VSEL
     - RSTB
     - N
     - Duration
     - Leaves when
   * - 0
     - OFF
     - 0
     - 1
     - 00
     - 0
     - latched
     - until EN
     - CTRL.EN is 1, one cycle after reset release
   * - 1
     - START
     - 1
     - 1
     - 00
     - 0
     - latched
     - 38 (152 ns)
     - the wait for the bias, the ring and the first forcing ends
   * - 2
     - SEARCH
     - 1
     - 1
     - 00
     - 0
     - latched
     - 295 to 371 (1.18 to 1.48 µs)
     - four or five band windows are counted
   * - 3
     - TRIM
     - 1
     - 1
     - 01, 10
     - 0
     - 8
     - 338 (1.35 µs), 507 (2.03 µs) with a second trim
     - both counts are in and ICODE is computed
   * - 4
     - RELEASE
     - 1
     - 1
     - 00
     - 0
     - latched
     - 16 (64 ns)
     - the wait ends, with VCTRL forced back towards VMID
   * - 5
     - ACQUIRE
     - 1
     - 0
     - 00
     - 1
     - latched
     - 71 or more
     - a window reads exactly 64 (LOCK), or 16 windows pass without lock (restart, or FAIL on the third
       time in a row)
   * - 6
     - LOCKED
     - 1
     - 0
     - 00
     - 1
     - latched
     - until an error
     - a window count differs from 64, or the watchdog misses a REF edge (restart)
   * - 7
     - FAIL
     - 1
     - 1
     - 00
     - 0
     - latched
     - until a write
     - DIVIDE or CTRL.START is written, or EN is cleared

From calibration start to LOCK the bench measures 3.03 to 3.05 µs when the first window after release
reads 64, and 3.28 to 3.30 µs when the loop model needs a second window, on the tt, ss and ff ring tables
at N = 10, 14 and 19. The ss table at N = 19 needs five band windows and locks after 3.36 µs. Five band
windows and two lock windows together would take about 3.61 µs, against the specification's 4 µs.
The tie cases, whose second trim follows four band windows, lock after 3.96 to 3.98 µs with two lock
windows. A tie at an N that also needs five band windows and two lock windows would take about 4.27 µs,
over the specification's limit. In the model bench with TRIM_K 946 at ss, N = 17 moves from band 1 to
band 2 in the second trim and locks 3.740 µs after reset release, the slowest N of the three corners
(3.32 µs at tt and at ff).

A write of DIVIDE or of CTRL with START set returns the sequencer to START from any state but OFF, and
N is latched again on entry to START. The band search and the trim therefore always run with the N that
the loop will use, and the START wait lets VCTRL settle at VMID before the first band window. A loss of
lock in LOCKED also returns to START. BAND and ICODE are held after calibration and do not follow a later
change of the die's temperature, so a band found at one end of the temperature range can miss N at the
other. At ss and 0.665 V, for example, the band found at -40 °C for N = 10 does not hold it at 125 °C, so
LOCK falls and the calibration runs again. An acquisition that gives up after 16 windows returns to START as
well, unless it is the third one in a row, which enters FAIL with LOCK_FAIL set. The count of acquisitions
given up is cleared by a write of DIVIDE or START, by OFF and by reaching LOCKED. A new REF_LOST, seen on
the REF side once REF runs again, returns every state but OFF and FAIL to START, because a window open
while REF stopped has counted FB over the whole stop. Clearing CTRL.EN sends the sequencer to OFF from any
state. With BAND_OVR set
at the end of START the band search is skipped and the trim never steps the band, because BAND_SET is then the
band to use. With ICODE_OVR set the trim and its check are skipped.

Count window
------------

Every count is taken by ``errant_lock_detect``. A window boundary is requested on a rising REF edge and
issued as a toggle of the window phase on the next falling edge, half a period away from a locked FB edge.
The phase reaches the FB domain through two flip-flops. Each FB edge is added to one of two counters,
chosen by the synchronised phase, and the counter for the new phase restarts at 1 on the edge that first
sees it. The other counter is then frozen. The FB side returns the phase it has seen through two REF
flip-flops, and the REF side reads the frozen counter only after the returned phase has first differed from
the new phase and then matched it. A window that ends without this answer within 32 REF cycles, or whose
opening boundary was not answered, reads 0. A stopped ring therefore gives a zero count, never a stale one.

In lock the synchroniser delay is the same at both ends of a window, so the count is exactly the number of
FB periods in the window. A slip or a missing REF edge changes it by one. Counters are 10 bits and
saturate at 1023. Windows are 64 REF cycles for the band search and the lock detector and 128 for the
trim. Back-to-back lock windows share their boundaries, so no FB or REF edge falls between two windows.

Band search
-----------

VCTRL is held at VMID. The search sets BAND[3] first and counts FB over 64 REF cycles. A count of 64 or
more means the band is at least as fast as N × 250 MHz, so the bit is kept and a slower band is tried
next. Otherwise the bit is cleared. After BAND[0] has been decided, the band that the binary search points
to is counted in a fifth window if it was not one of the four counted bands. Of all counted bands, the
one whose count is nearest 64 is kept (the first one on a tie). Each window takes about 74 REF cycles
with the band change and the count's return.

Gain trim
---------

The divider is set to 8. VSEL goes to 01 (VCALLO), and after a wait of 24 REF cycles (96 ns, 2.5% of
the step through the 26 ns forcing path) FB is counted over 128 REF cycles. The same is then done at
VSEL 10 (VCALHI). At the lock frequency N × 250 MHz a trim window holds 16N FB edges. VSEL returns to 00
as soon as the second count is in.

The trim passes when both counts are non-zero, COUNT_LO exceeds COUNT_HI, and 16N lies inside the two
counts by at least a tenth of their difference::

   10 (16N - COUNT_HI) >= COUNT_LO - COUNT_HI
   10 (COUNT_LO - 16N) >= COUNT_LO - COUNT_HI

When N × 250 MHz falls nearly midway between two bands at VMID, either band can leave less than a tenth
of its span on the near side of 16N. If the check fails with both counts non-zero and COUNT_LO above
COUNT_HI, the band is moved one step towards 16N and trimmed once more. With 16N near or below COUNT_HI
the band is too fast, so BAND + 1 is taken, and with 16N near or above COUNT_LO it is BAND - 1. The band is
never stepped past 0 or 15. The second trim counts first at VCALHI, where VCTRL already is, 3 REF cycles
after the band change, then at VCALLO after the usual wait. Its windows are 64 REF cycles long and its
counts are doubled, so the check and the code below apply unchanged. This keeps the added time to 169 REF
cycles (0.68 µs) at the cost of twice the count quantisation. The second check is final.

The code is computed in 17 cycles by a restoring divider as

.. math::

   q = \left\lfloor \frac{16K \cdot N}{8\,(\mathrm{COUNT\_LO} - \mathrm{COUNT\_HI})} \right\rfloor,
   \qquad \mathrm{ICODE} = \min\left(63, \max\left(8, \left\lfloor \frac{q + 1}{2} \right\rfloor\right)\right)

so q carries one fractional bit and ICODE is K N / (COUNT_LO - COUNT_HI) rounded half up and clamped to
8..63. A zero or negative difference gives 63. ICODE is updated whether the trim passes or not. With
VCALHI - VCALLO = 0.32 VDD, R1 = 4 kΩ and 2.5 µA a code unit, K = 56.8 would put the crossover at 6.3 MHz
at any VDD. The reset value is 59.125, because the chord against the local slope and the pump's seeds
spread the bandwidth unevenly about the nominal.

Each trim count is the floor or the ceiling of the exact FB count, depending on where the window's start
falls between FB edges, so the difference can be up to two counts from its exact value. The model bench
therefore takes its bandwidth and phase-margin figures over the four floor and ceiling pairs of the two
counts in every band that holds an N. With the tables that it fits at tt, ss and ff at the doubled wire
loads (``design.json`` of each corner), the model's equations keep every N, band, count pair and extreme
pump seed inside 4 to 10 MHz for TRIM_K from 941 to 953 sixteenths (``model/trim_range.py``). The reset
value 946 gives the most even margins over that range, with extremes of 4.183 MHz (tt, N = 19, band 1,
ICODE 11) and 9.833 MHz (ff, N = 19, band 7, ICODE 12), which leave 4.57% and 1.67% to the limits.

The count term is not what limits these margins. With exact counts and a code that is not rounded, the
loop equations still spread the bandwidth by 2.357 to 1 over N, band, corner and pump seed, which leaves at
most 2.9% at each end, and without the pump's seed spread the ratio is 1.807. Rounding ICODE (8 to 9% a step
at codes 11 and 12) and the count pairs move the extremes by up to one code. With exact counts the best TRIM_K
leaves 4.57% and 2.16%, against 4.57% and 1.67% with the pairs. A reciprocal count of REF cycles over 16N FB
edges in the same window resolves one part in 128, which is coarser than the 160 to 304 FB edges of the
present count, and leaves no margin at the low end. Trim windows of 256 cycles would remove the count term
but add 1.02 µs to the lock time. The count is therefore kept, and the term is budgeted as two counts in the
model's figures.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Model
     - Lowest (MHz)
     - Highest (MHz)
     - Margin to 4 MHz
     - Margin to 10 MHz
     - Phase margin
     - Lock time
   * - tt
     - 4.183
     - 9.092
     - 4.57%
     - 9.08%
     - 60.22°
     - 3.32 µs
   * - ss
     - 4.200
     - 7.499
     - 4.99%
     - 25.01%
     - 61.34°
     - 3.74 µs
   * - ff
     - 4.777
     - 9.833
     - 19.42%
     - 1.67%
     - 56.97°
     - 3.32 µs

The figures are from the model bench (behavioural model fitted to the schematic) in the ``.ci/run`` of commit
cd36dbe, with TRIM_K 946.

Lock detector and watchdog
--------------------------

When the loop is released, windows of 64 REF cycles run back to back. LOCK is set by the first window
that reads exactly 64. Once locked, any window that reads anything else clears LOCK and restarts
calibration. If 16 windows pass without lock, the acquisition gives up (see the calibration sequence).

A 3-bit Gray-coded count of REF cycles advances on every falling REF edge and is sampled on FB through two
flip-flops. Gray code changes one bit a cycle, so a sample taken during a change reads one of the two
neighbouring counts and never a third value. Its parity toggles on every REF cycle and serves as the
heartbeat of the lock watchdog.

The lock watchdog is armed by LOCK through two FB flip-flops. While LOCK is set, each FB edge sees exactly
one heartbeat change, and the watchdog clears the ``lock`` output at the first FB edge that sees none. Only
a missing or extra REF edge or a phase move of half a period can cause that. This catches a deleted REF
pulse that the detector has answered by slipping FB back a cycle within the same window, which the count
alone would miss.

The REF watchdog is armed by EN through two FB flip-flops, so it runs in every state while EN is high. It
sets the sticky REF_LOST flip-flop on the eighth FB edge after the last REF edge, which is the fifth edge in
a row to sample an unchanged count once the synchroniser and the first compare have passed. It compares
the whole count and not the heartbeat, because FB at REF/2 sees the count move by two, which would leave the
heartbeat unchanged. FB at 3 × REF sees at most two unchanged samples in a row. FB from REF/2 to just under
5 × REF therefore raises no alarm, and below REF/2 the count aliases only near REF/8. With REF stopped in lock, LOCK falls at the
first quiet edge and REF_LOST follows at the eighth. The REF side sees REF_LOST through two flip-flops and
restarts calibration once REF runs again.

A write of 1 to STATUS bit 2 toggles a REF flip-flop that is synchronised on FB and clears REF_LOST. The
clear needs FB edges, so it takes effect only while FB runs. A restart follows only a rise of REF_LOST, so
software must clear it to see a later stop.

Failure state
-------------

The trim check sends the sequencer to FAIL when either count is zero (a ring that stops at VCALHI), when
the band found misses N and has no neighbour towards 16N (every band too slow or too fast), or when the
second trim misses as well. In FAIL, CAL_FAIL is set, FORCE is high with VSEL at 00 so VCTRL stays at VMID,
RSTB holds the detector in reset, and LOCK stays low. BAND and ICODE keep the values of the last trim, and
COUNT_LO and COUNT_HI show the counts that failed. The third acquisition in a row that gives up without
lock also enters FAIL, with LOCK_FAIL set in STATUS. The state is left only by a write of DIVIDE or START,
by clearing EN, or by reset.

Clock crossings
---------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Signal
     - From
     - To
     - Scheme
   * - window phase
     - REF (falling)
     - FB
     - two flip-flops, one bit
   * - returned phase
     - FB
     - REF
     - two flip-flops, one bit
   * - feedback count (10 bits)
     - FB
     - REF
     - held still by the phase handshake before it is read
   * - REF cycle count (3 bits)
     - REF (falling)
     - FB
     - Gray code through two flip-flops
   * - LOCK, EN (arming)
     - REF
     - FB
     - two flip-flops each
   * - watchdog flag, REF_LOST
     - FB
     - REF
     - two flip-flops each
   * - REF_LOST clear
     - REF
     - FB
     - toggle through two flip-flops and an edge detector
   * - reset release
     - ``rst_n``
     - REF, FB
     - asynchronous assertion, two flip-flops for release on each clock

The feedback count and the Gray-coded REF count are the only multi-bit crossings. The paths of the
feedback count to the REF side, and every path into the first flip-flop of a synchroniser, are not timed between REF and FB, and the flow's constraints must
declare them so.

Verification
------------

``benches/logic.py`` compiles the RTL with two Icarus testbenches in ``tests/logic/`` and runs them
(``signoff sim signoff/errant.toml logic``). The first closes the loop around a cycle model of
the ring, divider, detector, pump and filter. The ring runs at the frequency of the ring bench's table
(``tests/cases/ring_tables/``, written by ``convert.py`` there) for the band and VCTRL. While forced, VCTRL
settles to 0.43, 0.27 or 0.59 of VDD with a 26 ns time constant. Once released, a three-state detector
drives a pump of ICODE × 2.5 µA into R1 = 4 kΩ and C1 = 25 pF. FB is a rising edge every N ring cycles.
Cases can also stop or drop REF, or drive FB from a schedule at a set offset and period, or at one
period for VCALLO and another for VCALHI.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cases
     - Checked
   * - Calibration on the tt, ss and ff tables at N = 10, 14 and 19
     - LOCK within 4 µs, held for 2 µs. The band holds N between VCALHI and VCALLO and was counted, with
       no counted band nearer 64 by more than one count. Both trim counts within 1.5 of the table. ICODE
       equal to the formula on the counts read, and within 0.75 + 2 ICODE / (difference - 2) of
       K N / difference from the table. N, FORCE, VSEL, RSTB and STATUS in lock
   * - Ring × 0.55 on tt at N = 19, ring × 1.4 on ff at N = 10, ring stopped above the VMID-VCALHI midpoint
     - Every band on the same side of N (checked first), then CAL_FAIL with LOCK low, FORCE high, VSEL 00,
       RSTB low, for 2 µs. COUNT_HI of 0 for the stopped ring
   * - REF stopped for 1 µs in lock
     - LOCK low within 50 ns, REF_LOST set on the eighth FB edge after the last REF edge, STATUS shows it
       after REF returns, a write of 1 clears it, and the loop locks again
   * - REF stopped for 1 µs in SEARCH, TRIM and ACQUIRE at N = 14
     - REF_LOST set on the eighth FB edge after the last REF edge, with EN high and LOCK and CAL_FAIL low.
       After REF returns STATUS shows REF_LOST, calibration restarts once, and the calibration checks hold
   * - FB at REF/2 and at 3 × REF from reset release, through START, SEARCH, TRIM and FAIL for 4 µs
     - REF_LOST never set
   * - FB at 236.4 and 210.7 edges a trim window for VCALLO and VCALHI, BAND_OVR set, N = 14, with the
       schedule's start moved by sixteenths of an FB period
     - Each count is the floor or the ceiling of its exact value, both occur for each count, and ICODE
       equals the formula on the counts read
   * - One REF pulse deleted in lock
     - LOCK low within two windows, REF_LOST clear
   * - FB at -2, -1, 0, +1 and +2 ps from REF, 20 windows each
     - LOCK held, no restart
   * - REF phase steps of 400 ps and 1.5 ns in lock
     - LOCK held for 20 windows, no restart
   * - One FB edge dropped, and FB 1/64 fast
     - LOCK low within two windows
   * - A write of N = 12 in each of the eight states, and START in lock
     - The band search runs once more, with the new N and band 8 first, and the loop locks at the new N
   * - A band at 64 - 1 and 64 + 1 counts with 8% between bands
     - That band is kept
   * - Ties at N = 14 on rings of 3 and 1 GHz/V either side of VMID, band 9 nearest 64 with 16N at 0.04 of
       its span from the slow end, or at 0.04 from the fast end with the slopes swapped
     - The search's band was counted and nearest 64, then one step in TRIM to band 10 or 8, and the
       calibration checks with each count within 3 of the table
   * - The slow-end tie with band 10 also missing, 16N at 0.023 of its span from the fast end
     - CAL_FAIL as above after one step, in band 10, with STATUS showing band 10
   * - Straight-line rings with 16N at 0.95 of band 0's span at N = 19, and at 0.05 of band 15's at N = 10
     - CAL_FAIL as above, in the same band with no step
   * - Straight-line rings of 1.5 and 5 GHz/V at N = 10 and 19
     - ICODE against K N / (Kvco · 0.32 VDD · 64 ns), and lock
   * - APB
     - Reset values, write and read of every register, read-only and write-1-to-clear bits, START reading
       0, overrides reaching BAND and ICODE, pslverr at 0x20, 0xFC and 0x05
   * - Overrides
     - Neither search nor trim runs with both set, the trim alone runs with BAND_OVR
   * - Pump code 0 through the overrides
     - LOCK never set, and calibration restarts within 17 windows of the release
   * - Pump code 0 and band 4 through the overrides, N = 14
     - FAIL after exactly three acquisitions, with STATUS LOCK_FAIL and the failure state's checks. After
       START, STATUS reads LOCK_FAIL and CAL_FAIL clear and the next acquisition that gives up returns to
       START

The second testbench resets ``errant_ctrl`` with random inputs and random clock edges, releases reset and
resets it again, and counts the outputs that were ever X or Z.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure (``signoff sim``, tt)
     - Value
     - Limit
   * - ``failures``
     - 0
     - 0
   * - ``cases``
     - 49
     -
   * - ``unknown_outputs``
     - 0
     - 0
   * - ``cpu_s``
     - 10.2
     -

The same run printed these times, each from the event to the fall of LOCK (or the rise of REF_LOST):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Measured
     - Limit
   * - REF stopped in lock, LOCK low
     - 14.3 ns
     - 50 ns
   * - REF stopped in lock, REF_LOST set
     - 34.0 ns
     -
   * - REF stopped in SEARCH, TRIM and ACQUIRE, REF_LOST set
     - 38.5, 12.3 and 35.1 ns
     -
   * - Release to CAL_FAIL with pump code 0 (three acquisitions)
     - 13.04 µs
     -
   * - One REF pulse deleted
     - 13.7 ns
     - 512 ns (two windows)
   * - One FB edge dropped
     - 12.0 ns
     - 512 ns
   * - FB 1/64 fast
     - 141.8 ns
     - 512 ns
   * - Reset release to LOCK, worst of the calibration cases
     - 3.344 µs
     - 4 µs
   * - Reset release to LOCK, worst of the tie cases
     - 3.976 µs
     - 4 µs

At 1.5 GHz/V the trim difference is about 21.5 counts, and each count is an integer, so the difference can
be off by up to two counts and ICODE by up to 9%. The full bench run gave 56 against 52.2 at N = 19, the
largest code error of the bench.

The newer cases were run on the RTL before the attempt limit and the REF watchdog, and on single-line
mutants of the present RTL, and each fails as below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Fails on
   * - Pump code 0 and band 4, three acquisitions
     - the earlier RTL (ten acquisitions in 40 µs, no CAL_FAIL), a limit of four, a LOCK_FAIL that is never set
   * - REF stopped in SEARCH, TRIM and ACQUIRE
     - the earlier RTL, the REF watchdog armed by LOCK, no restart on REF_LOST, a limit of six quiet edges
   * - FB at REF/2
     - REF_LOST from the heartbeat in place of the whole count
   * - FB at 3 × REF
     - a limit of two quiet edges in place of five
   * - FB phase swept at the trim window start
     - feedback counters that restart at 0 in place of 1

The planted fault ``tests/faults/logic_count_window_rising.patch`` moves the window phase to the rising
REF edge. With it the bench reports 39 failures, most of them a loss of lock soon after lock.

Yosys (``read_slang``, ``synth -top errant_ctrl``) maps the design to 1997 generic cells with 291
flip-flops and no latches, and ``verilator --lint-only -Wall`` reports nothing. The watchdogs added 14
flip-flops to the 277 of the earlier RTL: the Gray count and its synchroniser in place of the heartbeat's,
the EN synchroniser, the REF_LOST edge detector, the attempt count and LOCK_FAIL.
