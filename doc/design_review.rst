KAMSA: cases from the second review of the plan
=================================================

Five cases were found by reading the plan and the specification, before any of them was simulated. Each
one below held for the plan as it was written. For each, the entry gives the case in short, what the
project now does about it, and the run or row that shows it. The rows are the project's own, in
``signoff/kamsa.toml``, or the locked rows whose bench was changed. A part that is not built yet carries
the case in its description in ``signoff/pending``.

1. A read right after a change of common mode was not counted
--------------------------------------------------------------

The plan had one uncounted strobe after each later change of common mode. A step from 0 to 0.35 V moves
the pair's common source node on the 4 uA tail alone, and the preamplifier's outputs and the CM loop
recover after that. So the first read at the new level is the one most likely to be wrong, and path and
ripple did not look at it. The specification wants every read right, and the sequence promises a valid
DOUT on every strobe after done.

*Now:* the path and ripple benches count every strobe after done, the first after each step included.
Their stimulus steps between 0 and 0.35 V in both directions, and between 0.175 and 0 V, 2 ns after the
rising edge before the first read at the new level (``benches/gen_stim.py``).

*Rows:* ``function_tt``, ``function``, ``decide`` and ``t_decide`` (path), and ``ripple``.

2. The supply moving after the power-up trim had no term in the read budget
---------------------------------------------------------------------------

The chip trims once, at power-up, wherever the rail then sits. Later the rail may sit at the other end
of its range with no new trim. At the locked 40 dB of rejection, a move from 1.11 to 1.29 V shifts the
trimmed offset by 1.8 mV, and the read budget had already spent 2.4 of its 3 mV. Every bench read at the
supply where it had trimmed.

*Now:* the read budget counts this term, and the design aims at 52 dB or more between 1.11 and 1.29 V, so
that the term stays below 0.45 mV. A mismatch run trims at one end and reads +-3 mV at the other, in both
directions (``benches/shift.sp``, run by ``kamsa/shift.py``).

*Row:* ``supply_shift`` (5 samples at typical; the other corners follow when the corners are closed).
The measured rejection is the ``psrr`` row.

3. The bitlines' settling before a strobe was never stated
----------------------------------------------------------

A correct DOUT within 3 ns of every strobe needs the input difference to have reached the preamplifier
well before the strobe. At a bandwidth of 15 MHz, a read that flips from -3 to +3 mV only 15 ns before
the strobe sees about half of it. The benches always gave 48 ns, so no row could show the limit.

*Now:* the README's sequence states that BL and BLREF must hold their final difference from 48 ns before
each strobe, the first read after done included. The datasheet is not built yet; its entry in
``signoff/pending`` carries the same rule.

4. Offset, ripple and rejection were not planned on the extracted core
----------------------------------------------------------------------

After layout the plan added one bench at three corners for each drawn block. But a drawn preamplifier with
5 fF more from VDD to one output than to the other turns a 60 mV supply edge into about 0.5 mV at the
input. A block's own bench would miss that, while the ripple row stayed met on the schematic.

*Now:* built. The bias block, the preamplifier and the latch are drawn, and ``signoff/kamsa.toml`` names
their layouts, so the path, offset (with the supply rejection in its own run), ripple and shift benches
simulate their extracted netlists (capacitance only) together in the column, and the binding rows are
taken from those runs. The trim DAC and the calibration switches are not drawn yet and stay schematic.

5. The start-up bench could not see the preamplifier settle
-----------------------------------------------------------

With no input difference and no mismatch, the differential output of a symmetric preamplifier is zero
from the start, so "within 0.1 mV x gain" holds at once. The other conditions covered only VBN and VBP.
A slow VBNC or output common mode would have passed, and the FSM could then vote while the offset was
still moving.

*Now:* the startup bench applies a fixed 3 mV input difference through the switches (CAL = 0). The
measurement (``kamsa/settle.py``) requires VBN, VBP, VBNC and the outputs' common mode within 2 mV of
their final values, and the output difference within 0.1 mV x gain of its own. All are sampled at the
strobe edges.

*Row:* ``startup``. The first run of this bench found VBNC and the output difference still settling at
3.2 us; see ``docs/failures.md``.
