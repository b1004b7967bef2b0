# ----------------------------------------------------------------------------
# test_held.py    aim of the held runs' first pulse
# ----------------------------------------------------------------------------

import pytest

from gumlock.bench import common, held

PERIOD = 200e-12


def free(side="a", offset=10e-12):
    return held.Free(vctrl=0.35, period=PERIOD, line=(PERIOD, offset), first_ref=2.0e-9, first_side=side)


def test_ring_phase_known_answer():
    ring = free(offset=10e-12)
    assert held.ring_phase(ring, 10e-12) == pytest.approx(0.0)
    assert held.ring_phase(ring, 60e-12) == pytest.approx(0.25)
    assert held.ring_phase(ring, 10e-12 + 7.5 * PERIOD) == pytest.approx(0.5)


def test_fine_delay_lands_the_first_pulse_on_its_aim():
    for side, shift in (("a", 0.0), ("b", 0.5)):
        ring = free(side)
        for aim in (0.1, 0.6, 0.95):
            delay = held.fine_delay(ring, aim, 50e-12)
            assert 0 <= delay < PERIOD
            arrival = (held.ring_phase(ring, ring.first_ref + 50e-12 + delay) + shift) % 1.0
            assert arrival == pytest.approx(aim, abs=1e-9)


def test_fine_delay_counts_the_side_b_shift():
    # the same aim on side b needs half a period more or less of delay
    a = held.fine_delay(free("a"), 0.3, 50e-12)
    b = held.fine_delay(free("b"), 0.3, 50e-12)
    assert abs(abs(a - b) - 0.5 * PERIOD) < 1e-18


@pytest.mark.parametrize("line, instant", [((PERIOD, float("nan")), 1e-9), ((0.0, 0.0), 1e-9),
                                           ((-PERIOD, 0.0), 1e-9), ((PERIOD, 0.0), float("nan"))])
def test_ring_phase_garbled_fails(line, instant):
    ring = held.Free(vctrl=0.35, period=PERIOD, line=line, first_ref=2.0e-9, first_side="a")
    with pytest.raises(common.BenchError):
        held.ring_phase(ring, instant)


def test_late_free_run_reads_later_windows():
    from gumlock.bench import common, held
    assert held.LATE_PULSES == held.FREE_PULSES + 2
    for early, late in zip(held.FREE_WINDOWS, held.LATE_WINDOWS):
        assert late - early == pytest.approx(2 / common.F_REF)
    # the late run stops 0.6 of a reference period after its last window opens
    stop = held.START + (held.LATE_PULSES + 0.6) / common.F_REF
    assert held.LATE_WINDOWS[-1] < stop


def test_swept_stand_in_keeps_the_sweeps_run():
    """The sweep's run travels with the sweep's fit, since its pulses give
    the sampler's threshold."""
    import numpy as np
    from pathlib import Path
    from gumlock.bench.injection import Curve
    sweep = Curve(7, 1, np.zeros(8), np.zeros(8), ["a", "b"] * 4, 60e-12, 62e-12, 0,
                  coefficients=np.array([-0.002, 0.0, -0.0116, 0.0, 0.0005]), vctrl=0.36, free_period=PERIOD)
    run = held.Held(15, 5, 7, None, sweep, np.zeros(5), 0.0, 0.0, 0.36, PERIOD, 62e-12, 60e-12, 160e-12, 300e-12,
                    0.0, 0, "", [], 0.36, Path("sweep_pw7_m15"))
    swept = run.swept("no held runs made")
    assert swept.sweep_folder == Path("sweep_pw7_m15")
    assert swept.null == pytest.approx(0.97, abs=0.01)
    assert swept.source == "swept" and swept.failure == "no held runs made"
