.. ----------------------------------------------------------------------------
.. logic.rst    design of the logic: modules, registers, sequence
.. ----------------------------------------------------------------------------

Logic
=====

The logic starts the analog top, searches its band, closes the tracking
loop, enables injection and hands the loop to the injection-phase-error
monitor, detects lock and loss of lock, and monitors the output frequency,
as the architecture's sections 3 and 6 describe. It is
synthesisable SystemVerilog (IEEE 1800-2017) under ``rtl/``, one module a
file, with no vendor primitives, initial blocks or delays.

1. Modules
----------

The top ``gumlock_logic`` connects the modules listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Module
     - Clock
     - Function
   * - ``sequencer``
     - ref2
     - State machine of section 5, with the timers of the bias wait, the
       preset, the pull-in and the injection settling. Its outputs are
       decoded from the next state and registered, and its decode of the
       loop's closure and of injection goes to ``inj_monitor``.
   * - ``band_search``
     - ref2
     - Binary search from bit 3 down, recount of b and b + 1, end-band tests,
       and the registered band output (search trial, search result or the
       override register).
   * - ``lock_detect``
     - ref2
     - Back-to-back windows of 64 or 256 cycles: two good windows in a row,
       16 windows without them, and the loss of lock.
   * - ``freq_monitor``
     - ref2
     - Count error of 1024-cycle sub-windows in lock, its sum over the last
       four, and the sticky monitor flag.
   * - ``inj_monitor``
     - ref2
     - Hand-over of the loop between the charge pump and the bang-bang pump,
       two resynchronising flops on each side's decisions, their counts over
       256-cycle windows, and the verdict on a monitor that stays one-sided
       (section 8).
   * - ``watchdog``
     - fdiv, ref2
     - Gray count of ref2, its check in the fdiv domain and the copy of
       ref_lost in the ref2 domain.
   * - ``registers``
     - ref2
     - Register port, the control outputs m, pw and steer_alt, and the
       status read.
   * - ``fdiv_counter``
     - fdiv, ref2
     - 12-bit Gray-coded counter of fdiv and its synchroniser into the ref2
       domain.
   * - ``reset_sync``
     - either
     - Reset synchroniser, one in each clock domain.

2. Ports
--------

The top's ports are listed below. Every output except ``reg_rdata`` comes
straight from a flop or from an AND of flops with the watchdog's flag.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Direction
     - Function
   * - ``ref2``
     - in
     - 312.5 MHz, the logic's clock
   * - ``fdiv``
     - in
     - Divided ring clock, which clocks only the Gray counter and the
       watchdog
   * - ``rst_n``
     - in
     - Pin reset, asserted asynchronously and released through a
       synchroniser in each domain
   * - ``reg_write``, ``reg_address[2:0]``, ``reg_wdata[7:0]``
     - in
     - Register port, written on a rising ref2 edge with ``reg_write`` high
   * - ``early_a``, ``early_b``
     - in
     - The sampler's last decision on each side, 1 for early, each held
       for one ref2 period by the bang-bang pump. ``early_a`` comes from
       the pulse at the reference edge where ref2 rises and changes after
       the falling ref2 edge, ``early_b`` from the next pulse and changes
       after the rising edge
   * - ``reg_rdata[7:0]``
     - out
     - Register read, combinational from ``reg_address``
   * - ``bias_en``
     - out
     - Low while the ref2 domain is in reset, high from its first cycle
   * - ``tail_bypass``
     - out
     - Shorts the resistor of the ring's tail bias filter. High in the bias
       step, low in every other state and while the ref2 domain is in reset
   * - ``band[3:0]``
     - out
     - Ring band, 0 the fastest
   * - ``m[1:0]``
     - out
     - Divider ratio M - 13
   * - ``pw[2:0]``
     - out
     - Pulse width code
   * - ``steer_alt``
     - out
     - 1 steers pulses to alternate sides, 0 to the same side
   * - ``preset``
     - out
     - Charge pump ties vctrl to vmid
   * - ``cp_en``, ``inj_en``
     - out
     - Charge pump and injection enables, gated by ref_lost
   * - ``bb_en``
     - out
     - Bang-bang pump enable, high with injection in the monitor's mode,
       gated by ref_lost
   * - ``lock``
     - out
     - Lock flag, gated by ref_lost
   * - ``ref_lost``
     - out
     - Watchdog flag, fdiv domain
   * - ``search_fail``
     - out
     - Band search or loop closure failed
   * - ``monitor_flag``
     - out
     - Sticky frequency monitor flag
   * - ``monitor_stuck``
     - out
     - The injection-phase-error monitor stayed one-sided for four windows,
       a calibration that cannot succeed (section 8)

3. Clocks and reset
-------------------

ref2 clocks every module. fdiv clocks only the binary and Gray registers of
``fdiv_counter`` and the fdiv half of ``watchdog``. Four signals cross
between the domains, and the flow must treat the two clocks as asynchronous
groups. ``early_a`` and ``early_b`` come from flops clocked by the
reference's pulses, which are locked to ref2, so they are timed against
ref2 and are not a crossing. Each still passes two flops before it is
counted, since the loop's equilibrium is the sampler's metastable point
(design review DR-33).

1. The Gray count crosses into the ref2 domain through three stages. The
   first samples on the falling edge of ref2, since in lock the rising edges
   of fdiv and ref2 coincide (design review DR-03), and the next two on the
   rising edge. The count is converted to binary after the third stage.
2. A three-bit Gray count of ref2, held in flops clocked on its falling
   edge, crosses into the fdiv domain through three flops. The Gray code
   is registered, not decoded from the binary count, so the first fdiv
   flop never samples the glitch of an XOR whose inputs change together.
3. ``ref_lost`` crosses into the ref2 domain through two flops.
4. That ref2-domain copy crosses back into the fdiv domain through two flops
   as the acknowledgement of section 9.

The pin reset ``rst_n`` drives one ``reset_sync`` in each domain. Each
asserts its domain's reset as soon as ``rst_n`` falls, with or without a
clock, and releases it on the second clock edge after ``rst_n`` rises.
Every flop has an asynchronous reset from its domain's synchroniser, so every
output is known while ``rst_n`` is low. Under reset ``bias_en``,
``tail_bypass``, ``cp_en``, ``bb_en``, ``inj_en``, ``lock``,
``search_fail``, ``ref_lost``, ``monitor_flag`` and ``monitor_stuck`` are
low, ``preset`` is high, ``band`` is 0, and the registers hold their reset
values.

4. Register map
---------------

The registers are 8 bits wide. A write takes effect on the rising ref2 edge
with ``reg_write`` high, and a read is combinational on ``reg_rdata``.
Unlisted bits read 0, and writes to read-only bits are ignored. A window
holds 0 to 256 early decisions, one more value than 8 bits hold, so each
side's count saturates at 255. A reading of 255 thus means 255 or 256, and
``monitor_stuck`` tells a window of all early decisions from the rest.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 10 60

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - control
     - [1:0]
     - 2
     - Ratio code M - 13, driven on ``m`` (2 is ratio 7.5)
   * -
     -
     - [3:2]
     - 0
     - Steering mode: 0 auto, 1 alternate, 2 same. A write of 3 stores 0,
       so it acts and reads back as auto. Auto alternates at M = 13 and 15
       and keeps one side at M = 14 and 16.
   * -
     -
     - [4]
     - 0
     - hold_band: after loss of lock or a lost reference, close the loop
       again on the same band without a search
   * -
     -
     - [5]
     - 0
     - Band override enable: skip the search and drive the band register
   * -
     -
     - [6]
     - 0
     - Restart: writing 1 restarts the sequence from the bias step; reads 0
   * -
     -
     - [7]
     - 0
     - Monitor mode: 0 hands the loop to the bang-bang pump when injection
       is enabled, 1 keeps it on the charge pump (PFD only)
   * - 1
     - pw
     - [2:0]
     - 2
     - Pulse width code, driven on ``pw``
   * - 2
     - band
     - [3:0]
     - 0
     - Band override value
   * - 3
     - status
     - [0]
     - 0
     - lock (read only)
   * -
     -
     - [1]
     - 0
     - ref_lost, the ref2-domain copy (read only)
   * -
     -
     - [2]
     - 0
     - search_fail (read only)
   * -
     -
     - [3]
     - 0
     - monitor_flag, sticky; writing 1 clears it unless it is set again in
       the same cycle
   * -
     -
     - [7:4]
     - 0
     - Sequencer state of section 5 (read only)
   * - 4
     - result
     - [3:0]
     - 0
     - Band chosen by the last search (read only)
   * -
     -
     - [4]
     - 0
     - monitor_stuck, the monitor's verdict of section 8 (read only)
   * - 5
     - monitor
     - [7:0]
     - 0
     - Signed count error summed over the monitor's last four
       sub-windows, saturated to -128 and 127; 0 outside lock (read only)
   * - 6
     - side a
     - [7:0]
     - 0
     - Early decisions of side a (``early_a``) in the last complete window
       of 256, saturated to 255 (read only)
   * - 7
     - side b
     - [7:0]
     - 0
     - The same for side b (``early_b``) (read only)

5. Sequence and timing
----------------------

The sequencer's states and their codes, as status bits [7:4] read them, are
listed below with the outputs each one holds high in the monitor's mode.
``bias_en`` is high in every state. In the PFD-only mode ``cp_en`` stays
high in settle, fine and locked, and ``bb_en`` stays low. Codes 10 to 15 are
illegal and return the sequencer to the bias step on the next cycle.

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 66

   * - Code
     - State
     - Outputs
     - Leaves
   * - 0
     - bias
     - preset, tail_bypass
     - after 480 cycles, to search, or to preset when the override is on
   * - 1
     - search
     - preset
     - when the search ends, to close, or to failed at an end-band failure
   * - 2
     - preset
     - preset
     - after 384 cycles, to close
   * - 3
     - close
     - cp_en
     - after 160 cycles of pull-in, to coarse
   * - 4
     - coarse
     - cp_en
     - after two successive 64-cycle windows within one count of 64, to
       settle; after 16 windows without them, the closure fails
   * - 5
     - settle
     - inj_en, bb_en
     - after 32 cycles, to fine
   * - 6
     - fine
     - inj_en, bb_en
     - after two successive 256-cycle windows within one count of 256, to
       locked; after 16 windows without them, the closure fails
   * - 7
     - locked
     - inj_en, bb_en, lock
     - at a 256-cycle window off by 2 counts or more, to search, or to
       preset when hold_band or the override is on
   * - 8
     - failed
     - preset, search_fail
     - only by restart or reset
   * - 9
     - reflost
     - preset
     - when the ref2-domain copy of ref_lost falls, as from locked

The ring's tail bias sits behind a 53 kHz low-pass of 100 kOhm and 30 pF,
whose resistor ``tail_bypass`` shorts. Like the other controls it is decoded
from the next state and registered, so it rises on the first cycle of the
bias step, falls on the first cycle of the search or preset, and never
glitches. The bias branch (35 uA at ss) needs about 1.4 us to charge the 30 pF
through the bypass, so the bias step lasts 480 cycles (1.54 us) rather than
the 96 of the architecture's budget (section 4). Its timer is 9 bits wide
and loads 479. A restart returns to the bias step and closes the bypass
again, while a lost reference does not.

A failed closure presets and closes once more on the same band, through the
preset state. A second failure, before a new search, a lock or the return of a
lost reference, ends in the failed state (design review DR-05). The preset state lasts 384 cycles, about
four time constants of R1 and C1 at ss, because C1 must return to vmid
before the loop closes again. A restart write sends every state to bias.
A lost reference sends every state except bias and failed to reflost.

The search tries band 8 first and then sets each lower bit in turn, from bit
3 down. Every trial waits 32 cycles and counts fdiv over the next 64, and
keeps its bit while the count is at least 64. The search then counts its result b and the band b + 1
again in the same way (b alone when b is 15) and keeps b + 1 only when its
count is strictly nearer 64 (design review DR-06). The search fails when band
0's recount is below 61 or band 15's recount is above 67. Its first cycle
loads the first trial band, so it lasts 577 cycles, or 481 when b is 15.

The cold start is compared below with the architecture's budget (section 4).
The cycles follow from the sequence above with every window good at its
first chance, and the times are those of the logic bench's case
``cold_start_steps`` (standalone run). The bias step overruns its budget by
288 cycles (0.92 us) for the charge of the tail bias filter, and the total
stays 2.26 us inside the 8 us limit.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Step
     - Budget
     - RTL
     - RTL time
   * - reset release in the ref2 domain
     - 0
     - 2
     - 0.01 us
   * - bias start-up
     - 96
     - 480
     - 1.54 us
   * - band search, 4 trials of 32 + 64
     - 384
     - 385
     - 1.23 us
   * - bands b and b + 1 counted again
     - 192
     - 192
     - 0.61 us
   * - loop closure and pull-in
     - 160
     - 160
     - 0.51 us
   * - two 64-cycle windows before injection
     - 128
     - 128
     - 0.41 us
   * - injection settling
     - 32
     - 32
     - 0.10 us
   * - two 256-cycle windows before the lock flag
     - 512
     - 512
     - 1.64 us
   * - total
     - 1504
     - 1891
     - 6.05 us

With the band override on, the search and recount give way to the
384-cycle preset, so the same count gives the lock flag 1698 cycles
(5.43 us) after the release. No bench runs this case.

6. Lock and loss of lock
------------------------

``lock_detect`` counts fdiv over windows that follow each other with no gap,
so that the last sample of one window starts the next. A window is good when
its count is within one count of its length. One count of error is clean,
because in lock the sampled count changes at random between neighbouring
values (design review DR-03). In lock, a 256-cycle window off by 2 counts or
more drops the lock flag, sets the sticky monitor flag (design review
DR-15), and restarts the sequence at the search, or at the preset on the same
band when hold_band or the override is on. The same edge turns ``bb_en`` off,
and ``cp_en`` returns when the sequencer closes the loop again (section 8).

7. Frequency monitor
--------------------

In lock, ``freq_monitor`` takes the count error (count - 1024) of every
1024-cycle sub-window and keeps the last four. The sub-windows also follow
each other with no gap, so the sum of four errors is the error of one
4096-cycle count and stays within one count in lock. The flag is raised when
the magnitude of the sum reaches 3 counts, and only once four sub-windows
have filled since lock was declared (design review DR-07). The sums are
cleared while lock is low, so they start afresh when lock is declared or
lost. A 0.1 % error gives 4.1 counts in 4096 cycles, so the flag rises
within 16.4 us. The flag is sticky and is cleared only by reset or by a write
of 1 to status bit 3, and a window error that drops lock also sets it.

8. Injection-phase-error monitor
--------------------------------

``inj_monitor`` registers ``cp_en`` and ``bb_en`` from the sequencer's
decode of its next state, on the edge that registers ``inj_en``, so the two
pumps change with injection and never glitch. In the monitor's mode, with
control bit 7 at its reset value of 0, the edge that enables injection turns
the charge pump off and the bang-bang pump on, and the sampler's decisions
steer the filter's zero node from the first injected pulse. A loss of lock,
a lost reference or a restart leaves the states with injection, and the same
edge turns the bang-bang pump off. The charge pump takes the loop again when
the sequencer closes it after the search or the preset, and the monitor
takes it over at the next injection enable. In the PFD-only mode, with
control bit 7 at 1, ``cp_en`` stays high with injection and ``bb_en`` stays
low. A write of the bit acts from the next cycle.

Each side's decision passes two flops clocked by ref2, and each side's early
decisions are counted over windows of 256 cycles, one decision of each side
a cycle. The windows follow each other with no gap while injection is on.
The first starts three cycles after ``inj_en`` rises, when the decision of
the first injected pulse has passed the bang-bang pump's flops and the two
resynchronising flops, and a window in progress is dropped when injection
stops. The counts of the last complete window stay readable at addresses 6
and 7 until the next window completes, also after injection stops.

A side's window is one-sided when its count is 0 or 256, all late or all
early. In lock the bang-bang pump dithers the phase across the sampler's
threshold, so once the phase is pulled in both sides see both decisions in
every window. A side that stays one-sided cannot reach its threshold. The
threshold may lie beyond the lock range, a side offset may leave the locked
phase between the two sides' thresholds (design review DR-33), or a decision
may be stuck. ``monitor_stuck`` is set at the end of the fourth window in a
row in which one side was one-sided, with ``bb_en`` high throughout each of
them, so at the earliest 1027 cycles (3.29 us) after the hand-over. Four
windows are twice the 1.6 us in which the architecture has the monitor pull
in 50 ps, so a monitor that is still pulling in is not reported. The flag
falls at the end of a window, with ``bb_en`` high throughout, in which both
sides were mixed, and on a restart or a reset. A hand-back to the PFD keeps
it, so a monitor that loses lock and is handed the loop again stays
reported. The run of one-sided windows starts again from none when injection
stops, when ``bb_en`` falls and in the PFD-only mode.

``monitor_stuck`` is a pin beside ``monitor_flag`` and ``search_fail``, so
that a user's controller sees a calibration that cannot succeed without
polling the port, and can choose the PFD-only mode. Result bit 4 reads the
same flop.

9. Watchdog
-----------

A three-bit Gray count advances on every falling edge of ref2. The fdiv
domain synchronises it and raises ``ref_lost`` on the eighth fdiv edge after
the last change it saw, so about ten fdiv cycles after the last ref2 edge
(design review DR-08). In lock fdiv rises with ref2, half a period away from
the count's changes, and a sampled count can stand still over eight fdiv
edges only when fdiv runs below ref2 / 8, far below any band. A single
toggle flop on the rising edge, in the first cut, was sampled at its own
edge in lock and aliased with any fdiv near ref2 / 2 during the search
(design notes, note 7.1). The count is armed by the first change after
reset, since a fast ring can pass eight fdiv cycles before the ref2 domain
leaves reset. Until ref2 runs after a reset, ``bias_en`` stays low, so the
ring does not run either.

``ref_lost`` gates the outputs directly, as ``cp_en = cp_en_seq & ~ref_lost``
and the same for ``bb_en``, ``inj_en`` and ``lock``, because the ref2-domain
registers cannot act once ref2 stops. The sampler's clock stops with the
pulses, and a bang-bang pump left on its last decision would run vctrl to a
rail, 0.25 uA into C1 moving the zero node by about 4 mV/us (design review
DR-40). The flag falls only when ref2 toggles again and
the ref2 domain has taken its copy of the flag, which it acknowledges back to
the fdiv domain. The ref2-domain copy therefore outlasts the flag, gates the
same outputs, and sends the sequencer to reflost, so no closed-loop state is
left enabled when the gate opens. When the copy falls the sequence restarts
at the search, or at the preset on the same band when hold_band is set.

10. Checks
----------

``tests/test_rtl.py``, which ``make test`` runs, holds the checks below.

1. Verilator 5.046 lints ``rtl/*.sv`` with ``--lint-only -Wall`` and
   ``gumlock_logic`` as top, and must print no warning. The RTL carries no
   waiver.
2. Yosys 0.69 reads the RTL with ``read_slang``, runs ``hierarchy -check``,
   ``synth`` and ``check -assert``, and must report no problem. The
   synthesised top holds 1794 generic cells, 353 of them flops (standalone
   run of Yosys with the script of ``make rtl`` and ``stat``).
3. ``tb/reset_test.sv`` runs in Icarus Verilog 13 and counts unknown output
   bits, bit by bit, at power-up with every flop unknown and no clock, after
   6000 cycles of seeded register writes, fdiv timing and ref2 pauses with
   the clocks running, and after a further 3000 cycles with the clocks
   stopped and the sequencer and search forced into illegal states. The
   decisions on ``early_a`` and ``early_b`` are seeded and mixed, and
   one-sided in every second stretch of 4096 cycles, so that the first run
   hands the loop to the monitor three times and sets ``monitor_stuck``
   before its reset. Each case is checked as soon as ``rst_n`` falls and
   20 ns later, with the read port at every address. It prints
   ``reset_unknown_outputs = 0``.
4. A copy of the top with ``cp_en`` driven unknown makes the reset test count
   6, and so does a copy with ``bb_en`` unknown. A copy with the two bits of
   ``m`` unknown makes it count 12, and so does a copy with
   ``monitor_stuck`` unknown, which is read on its pin and in result bit 4.
