# ------------------------------------------------------------------
# modulator_waves.py  Synthetic whole-modulator waveforms for tests
# ------------------------------------------------------------------
import numpy as np

from sevdel import capture
from sevdel.cascade import ideal

VDD = 1.8
SPAN = 0.5


def write(path, x, names, stuck=None, swap_input=False, cm_gap=0.0, cm_kick=0.0):
    """wrdata file of an ideal cascade driven by x (reference units), one cycle per step.

    Bits change just after each cycle's strobe and the integrator outputs at
    the end of P2, so per-cycle sampling sees exactly the equations' values.
    stuck = (k, level) forces flash output Tk to a level. STB rises 1 ns and
    P1D 4 ns into each cycle. cm_gap lifts the I2 common mode above the
    taps' mid-point throughout, and cm_kick adds to it between the two.
    """
    y1, t, i1, i2 = ideal(x)
    if stuck is not None:
        t = t.copy()
        t[:, stuck[0] - 1] = stuck[1]
        # stage 2 then integrates the DAC level of the stuck code
        i2 = np.zeros(len(x))
        for n in range(len(x) - 1):
            y2 = (2 * t[n].sum() - 7) / 7
            i2[n + 1] = i2[n] + i1[n] - 0.5 * (2 * y1[n] - 1) - 0.5 * y2
    cycles = len(x)
    period = capture.PERIOD
    start = capture.CLOCK_DELAY + np.arange(cycles) * period
    time = np.sort(np.concatenate([start - 1.6e-9, start - 1.4e-9, start + 0.4e-9,
                                   start + 0.6e-9, start + 0.9e-9, start + 1.1e-9,
                                   start + 3.9e-9, start + 4.1e-9, start + 30e-9]))
    time = time[time > 0]
    time = np.concatenate([[0.0], time, [cycles * period + 20e-9]])
    cycle = np.clip(np.searchsorted(start + 0.5e-9, time) - 1, 0, cycles - 1)
    vin = SPAN * np.asarray(x)[cycle]
    if swap_input:
        vin = -vin
    columns = {
        "v(clk)": np.where((time - capture.CLOCK_DELAY) % period < period / 2, VDD, 0.0),
        "v(y1)": VDD * y1[cycle],
        "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
        "v(xdut.xmod.tap0)": np.full(time.size, 0.65),
        "v(xdut.xmod.tap28)": np.full(time.size, 1.15),
        "v(xdut.xmod.tap8)": np.full(time.size, 0.65 + 8 / 28 * SPAN),
        "v(xdut.xmod.tap20)": np.full(time.size, 0.65 + 20 / 28 * SPAN),
    }
    phase = (time - capture.CLOCK_DELAY) % period
    strobe = (phase > 1e-9) & (phase < 31e-9)
    kick = cm_gap + cm_kick * ((phase > 1.15e-9) & (phase < 3.95e-9))
    columns["v(xdut.xmod.stb)"] = VDD * strobe
    columns["v(xdut.xmod.p1d)"] = VDD * ((phase > 4e-9) & (phase < 28e-9))
    for k in range(1, 8):
        columns[f"v(t{k})"] = VDD * t[cycle, k - 1]
    # I1[n], I2[n] are the values the latches see at the start of cycle n
    nxt = np.clip(np.searchsorted(start - 1.5e-9, time) - 1, 0, cycles - 1)
    columns["v(xdut.xmod.i1p)"] = 0.9 + SPAN * i1[nxt] / 2
    columns["v(xdut.xmod.i1n)"] = 0.9 - SPAN * i1[nxt] / 2
    columns["v(xdut.xmod.i2p)"] = 0.9 + SPAN * i2[nxt] / 2 + kick
    columns["v(xdut.xmod.i2n)"] = 0.9 - SPAN * i2[nxt] / 2 + kick
    data = np.column_stack([time] + [columns[name] for name in names])
    header = " ".join(["time"] + names)
    np.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return y1, t
