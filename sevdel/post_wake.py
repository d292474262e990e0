# ------------------------------------------------------------------
# post_wake.py  Wake-up time, converting power and power-down current
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

from sevdel import wrdata
from sevdel.settling import crossings, time_to_settle

COLUMNS = ["clock", "enable", "ibias1", "ibias2", "i1p", "i1n", "i2p", "i2n",
           "p1", "p2", "reset", "vcmr", "analog_v", "digital_v", "analog_i", "digital_i"]

# ---------------------------------------------------------------- measurement settings
CURRENT_TOLERANCE = 0.01     # of the final bias current
CM_TOLERANCE      = 10e-3    # V
FINAL_CYCLES      = 8
POWER_CYCLES      = 16
PD_WINDOW         = 0.3e-6   # s before EN
PD_GUARD          = 2e-9     # s
SAMPLE_LEAD       = 1e-9     # s before each CLK rising edge
MINIMUM_CURRENT   = 1e-6     # A
VCM               = 0.9      # V
CM_RANGE          = 0.1      # V
RUNT_LEVEL        = 0.25     # of the supply
RESET_GUARD       = 20e-9    # s after RST rises


def read_wave(path):
    """Vectors of the wake bench's wrdata file, with the time as 'time'."""
    wave = wrdata.read(path, COLUMNS, singlescale=True)
    if wave["time"].size < 100:
        raise ValueError(f"{path}: only {wave['time'].size} samples")
    return wave


def supply_level(wave):
    """Median of the digital supply node."""
    level = float(np.median(wave["digital_v"]))
    if not level > 0.5:
        raise ValueError(f"digital supply reads {level:.3f} V")
    return level


def enable_edges(wave, level):
    """Times of the single EN rise and the single EN fall after it."""
    t, enable = wave["time"], wave["enable"]
    rises = crossings(t, enable, level, "rise")
    falls = crossings(t, enable, level, "fall")
    if rises.size != 1 or falls.size != 1:
        raise ValueError(f"EN must rise once and fall once, saw {rises.size} rises "
                         f"and {falls.size} falls")
    if not falls[0] > rises[0]:
        raise ValueError("EN falls before it rises")
    return float(rises[0]), float(falls[0])


def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop] on an uneven time grid."""
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s is outside the run "
                         f"({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def cycle_means(t, y, instants):
    """Mean of y over each interval between consecutive instants."""
    return np.array([window_mean(t, y, start, stop)
                     for start, stop in zip(instants[:-1], instants[1:])])


def quiet_instants(wave, level, t_on, t_off):
    """One instant a cycle, just before each CLK rising edge, up to EN falling."""
    edges = crossings(wave["time"], wave["clock"], level, "rise")
    instants = edges - SAMPLE_LEAD
    instants = instants[(instants > wave["time"][0]) & (instants < t_off)]
    converting = np.count_nonzero(instants > t_on)
    if converting < 2 * FINAL_CYCLES:
        raise ValueError(f"only {converting} clock cycles between EN rising and falling")
    return instants


def wake_time(wave, t_on, t_off, level):
    """Seconds from EN until bias currents and integrator CMs have settled.

    Returns the time, the name of the signal that settled last and the
    final values.
    """
    t = wave["time"]
    instants = quiet_instants(wave, level, t_on, t_off)

    # The bias currents carry a zero-mean ripple from the OTA gates every
    # cycle, so each is the mean of the cycle ending at the instant.
    sampled = {
        "IB1": cycle_means(t, wave["ibias1"], instants),
        "IB2": cycle_means(t, wave["ibias2"], instants),
        "CM1": np.interp(instants[1:], t, 0.5 * (wave["i1p"] + wave["i1n"])),
        "CM2": np.interp(instants[1:], t, 0.5 * (wave["i2p"] + wave["i2n"])),
    }
    instants = instants[1:]

    seconds, last, finals = 0.0, None, {}
    for name, values in sampled.items():
        final = float(np.mean(values[-FINAL_CYCLES:]))
        if name.startswith("IB"):
            # A core stuck at zero would settle at once onto a final of zero.
            if abs(final) < MINIMUM_CURRENT:
                raise ValueError(f"{name} ends at {final * 1e6:.3f} uA: the bias did not start")
            tolerance = CURRENT_TOLERANCE * abs(final)
        else:
            if abs(final - VCM) > CM_RANGE:
                raise ValueError(f"{name} ends at {final:.4f} V, not near VCM")
            tolerance = CM_TOLERANCE
        spread = np.max(np.abs(values[-FINAL_CYCLES:] - final))
        if spread > tolerance:
            raise ValueError(f"{name} still moves by {spread:.4g} over the last "
                             f"{FINAL_CYCLES} cycles (tolerance {tolerance:.4g})")

        # A bias current already at its final value at EN was never off.
        settle = time_to_settle(instants, values, t_on, final, tolerance,
                                allow_zero=not name.startswith("IB"))
        if last is None or settle > seconds:
            seconds, last = settle, name
        finals[name] = final
    return seconds, last, finals


def reset_window(wave, level, t_on):
    """Times of the single RST pulse after EN rises.

    RST can be high at the start of the run, from an operating point that
    left the synchronizer enabled, and that pulse ends before EN.
    """
    t, reset = wave["time"], wave["reset"]
    rises = crossings(t, reset, level, "rise")
    falls = crossings(t, reset, level, "fall")
    rises, falls = rises[rises > t_on], falls[falls > t_on]
    if rises.size != 1 or falls.size != 1 or reset[-1] > level:
        raise ValueError(f"RST must pulse once after EN, saw {rises.size} rises and "
                         f"{falls.size} falls")
    if not rises[0] < falls[0] - RESET_GUARD:
        raise ValueError("RST pulse is shorter than the guard")
    return float(rises[0]), float(falls[0])


def reset_excursion(wave, start, stop):
    """Worst signed distance of CM1 and CM2 from VCM over the RST pulse.

    The window opens RESET_GUARD after RST rises, because the switches
    first pull the outputs in from wherever power-down left them.
    """
    t = wave["time"]
    inside = (t >= start + RESET_GUARD) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("fewer than 10 samples inside the RST pulse")
    worst = {}
    for name, (plus, minus) in (("CM1", ("i1p", "i1n")), ("CM2", ("i2p", "i2n"))):
        error = 0.5 * (wave[plus][inside] + wave[minus][inside]) - VCM
        worst[name] = float(error[np.argmax(np.abs(error))])
    return worst


def converting_power(wave, t_off, level):
    """Mean supply power over the last POWER_CYCLES cycles before EN falls."""
    t = wave["time"]
    edges = crossings(t, wave["clock"], level, "rise")
    edges = edges[edges < t_off]
    if edges.size < POWER_CYCLES + 1:
        raise ValueError(f"only {edges.size} clock edges before EN falls")
    power = wave["analog_v"] * wave["analog_i"] + wave["digital_v"] * wave["digital_i"]
    mean = window_mean(t, power, edges[-POWER_CYCLES - 1], edges[-1])
    if not mean > 0:
        raise ValueError(f"supply power reads {mean:.4g} W: the supply current has the wrong sign")
    return mean


def power_down_current(wave, t_on):
    """Mean VDDA plus VDDD current over PD_WINDOW before EN rises.

    The window ends PD_GUARD before the EN crossing, because the bias
    inverter already draws current on the first half of the edge.
    """
    t = wave["time"]
    total = wave["analog_i"] + wave["digital_i"]
    mean = window_mean(t, total, t_on - PD_GUARD - PD_WINDOW, t_on - PD_GUARD)
    if mean < 0:
        raise ValueError(f"power-down current reads {mean:.4g} A: the supply current has "
                         f"the wrong sign")
    return mean


def high_pulses(t, y, supply):
    """Widths of the complete high pulses of y at half the supply.

    A pulse already high at the first sample is not measurable and is
    skipped. A pulse that passes RUNT_LEVEL of the supply but never half
    of it counts as zero width, because it can already half open a switch.
    """
    level, low = 0.5 * supply, RUNT_LEVEL * supply
    if y[-1] > low:
        raise ValueError("phase still high at the end of the run")
    rises = crossings(t, y, level, "rise")
    falls = crossings(t, y, level, "fall")
    if y[0] > level:
        falls = falls[1:]
    if rises.size != falls.size or np.any(falls <= rises):
        raise ValueError("phase edges do not pair into pulses")
    widths = list(falls - rises)

    # Runts, from the runs of samples above the low level
    above = y > low
    starts = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    ends = np.flatnonzero(~above[1:] & above[:-1]) + 1
    if above[0]:
        ends = ends[1:]
    for first, stop in zip(starts, ends):
        if np.max(y[first:stop]) <= level:
            widths.append(0.0)
    return np.array(widths)


def shortest_phase(wave, supply):
    """Shortest high pulse of P1 or P2 over the whole run."""
    widths = [high_pulses(wave["time"], wave[name], supply) for name in ("p1", "p2")]
    for name, values in zip(("P1", "P2"), widths):
        if values.size == 0:
            raise ValueError(f"{name} never pulses")
    return float(min(np.min(values) for values in widths))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    wave = read_wave(Path(folder) / "wake.dat")

    supply = supply_level(wave)
    level = 0.5 * supply
    t_on, t_off = enable_edges(wave, level)
    seconds, last, finals = wake_time(wave, t_on, t_off, level)
    reset_start, reset_stop = reset_window(wave, level, t_on)
    excursion = reset_excursion(wave, reset_start, reset_stop)
    power = converting_power(wave, t_off, level)
    current = power_down_current(wave, t_on)
    phase = shortest_phase(wave, supply)

    vcmr = float(np.interp(t_off - SAMPLE_LEAD, wave["time"], wave["vcmr"]))
    print(f"final IB1 {finals['IB1'] * 1e6:.3f} uA, IB2 {finals['IB2'] * 1e6:.3f} uA, "
          f"CM1 {finals['CM1']:.4f} V, CM2 {finals['CM2']:.4f} V, VCMR {vcmr:.4f} V "
          f"before EN falls; {last} settles last")
    print(f"RST from {(reset_start - t_on) * 1e6:.4f} to {(reset_stop - t_on) * 1e6:.4f} us "
          f"after EN; CM1 {excursion['CM1'] * 1e3:+.2f} mV, CM2 {excursion['CM2'] * 1e3:+.2f} mV "
          f"from VCM at worst")
    print(f"t_us = {seconds * 1e6:.4f}")
    print(f"rst_cm1_mv = {abs(excursion['CM1']) * 1e3:.3f}")
    print(f"rst_cm2_mv = {abs(excursion['CM2']) * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"pd_ua = {current * 1e6:.4f}")
    print(f"min_phase_ns = {phase * 1e9:.4f}")


if __name__ == "__main__":
    sys.exit(main())
