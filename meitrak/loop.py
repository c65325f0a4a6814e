# ==========================================================================
# loop.py  Whole-loop runs, delay trim and swing sweeps
# ==========================================================================
import math

import numpy as np

from meitrak import measure
from meitrak.bench import (CLOCK_START, TCLK, TS, RESET_HOLD, RESET_RELEASE, SUPPLY_RAMP,
                           BenchError, board, read_table, resource_seconds, run_ngspice,
                           write_deck)

LOOP_NODES = ["clk0", "dout", "xdut.d2p", "xdut.d2n", "xdut.o1p", "xdut.o1n",
              "xdut.o2p", "xdut.o2n"]


def first_clock(release=RESET_RELEASE, clock=CLOCK_START):
    """Approximate time of the first clk0 rising edge after reset.

    The synchroniser in eld_ctrl takes the release of rst_n on the next clk
    edge, and the divider raises clk0 one clk period later. clock is the
    time of the first clk edge.
    """
    taken = math.ceil((release - clock) / TCLK)
    return clock + (taken + 1) * TCLK


# In an early pilot run, Gear with trtol=30 took 233 steps a period against
# 311 at trtol=15, with the same tau_d within 0.1 %. The step is capped at
# 100 ps. With a 200 ps cap, two of eight runs still stopped about 0.4 ns
# before a DAC edge, after a string of 200 ps steps, with the step
# collapsing to 2.5e-22 s at node vdd. KLU took about 5 % less CPU.
OPTIONS = ".options method=gear trtol=30 klu"
TSTEP = 500e-12
MAX_STEP = 100e-12


def run_loop(corner, name, inp, inn, dsel, clocks, extra_nodes=(), minutes=40,
             rise=SUPPLY_RAMP, inputs_rise=False):
    """Run the whole loop for a number of clk0 periods and return its waveforms.

    The supplies ramp up over rise, the inputs with them where inputs_rise
    is set, and rst_n is released 200 ns after the ramp.
    """
    release = rise + RESET_HOLD
    stop = first_clock(release, max(CLOCK_START, rise)) + clocks * TS + TS / 2
    nodes = list(LOOP_NODES) + list(extra_nodes)
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vsup) i(vrefps) i(vrefns)"
    lines = board(corner, inp, inn, dsel, stop, release, rise, inputs_rise)
    return transient(corner, name, lines, vectors, stop, minutes)


def transient(corner, name, lines, vectors, stop, minutes):
    """One transient with a capped step; a stop is an error."""
    started = resource_seconds()
    control = [f"save {vectors}", f"tran {TSTEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata {name}.dat {vectors}"]
    deck = write_deck(corner, name, lines + [OPTIONS], control)
    _, wall, _ = run_ngspice(deck, minutes)
    table = read_table(deck.parent / f"{name}.dat", ["time"] + vectors.split())
    table["cpu_s"] = resource_seconds() - started
    table["wall_s"] = wall
    return table


def clock_edges(table, corner):
    edges = measure.crossings(table["time"], table["v(clk0)"], corner.vdd / 2, "rise")
    if edges.size < 3:
        raise BenchError("clk0 does not run")
    return edges


def dac_edges(table):
    diff = table["v(xdut.d2p)"] - table["v(xdut.d2n)"]
    return np.sort(np.concatenate([measure.crossings(table["time"], diff, 0.0, "rise"),
                                   measure.crossings(table["time"], diff, 0.0, "fall")]))


def bits(table, corner, edges):
    """Bit decided at each clk0 edge, read from the DAC2 output 0.8 Ts later."""
    instants = edges + 0.8 * TS
    instants = instants[instants < table["time"][-1]]
    diff = table["v(xdut.d2p)"] - table["v(xdut.d2n)"]
    return measure.bits_from_levels(measure.sample_at(table["time"], diff, instants), 0.0)


def loop_delays(table, corner, after=None):
    edges = clock_edges(table, corner)
    if after is not None:
        edges = edges[edges > after]
    return measure.loop_delays(edges, dac_edges(table), TS)


# ---- delay trim -----------------------------------------------------------

# Each section's chain is always driven. The codes run from the longest
# section down, so that the section under test saw the same previous edge
# as with its code held, and the slow cap nodes of section 4 are not
# shortened by a late previous fall.
PROBE_CODES = (0, 16, 8, 4, 2, 1)
PROBE_SETTLE = 1
PROBE_BASE = 2

# The path has no integrator and no bias to wait for, so its reset ends
# early, in the clk low phase before the third clk edge.
PATH_RELEASE = CLOCK_START + 12e-9


def run_path(corner, name, dsel, clocks, minutes=20):
    """The delay path alone: comparator, delay line, control logic and DAC.

    The comparator input is a bench square wave that changes sign in the
    middle of every period, so the bit toggles in every period from the
    first clock on, without the start-up of the loop filter. The DAC and the
    control outputs carry the loads that they see in the loop.
    """
    stop = first_clock(PATH_RELEASE) + clocks * TS + TS / 2
    lines = board(corner, corner.vcm, corner.vcm, dsel, stop, PATH_RELEASE)[:-1] + [
        f"vcmp cmps 0 pulse({-0.025} {0.025} {first_clock(PATH_RELEASE) - TS / 2:.6g} 50p 50p "
        f"{TS - 50e-12:.6g} {2 * TS:.6g})",
        f"ecmpp cmpp vcm cmps 0 1",
        f"ecmpn cmpn vcm cmps 0 -1",
        "rcmpp cmpp qinp 1k", "rcmpn cmpn qinn 1k",
        "xcmp qinp qinn clk0 q qb vdd 0 comparator",
        "xdly clk0 clkd dsel0 dsel1 dsel2 dsel3 dsel4 vdd 0 delay_line",
        "xctrl clk rst_n q clkd stopr stopf clk0 dout doutb up dn md rst3 rst_sync_n vdd 0"
        " eld_ctrl",
        "xdac dout doutb d1p d1n d2p d2n stopr stopf vrefp vrefn vdd 0 dac",
        "cstopr stopr 0 3f", "cstopf stopf 0 3f",
        "rl1p d1p vcm 10k", "rl1n d1n vcm 10k", "rl2p d2p vcm 80k", "rl2n d2n vcm 80k",
        "cl1p d1p 0 6f", "cl1n d1n 0 6f", "cl2p d2p 0 4f", "cl2n d2n 0 4f",
        "cclk0 clk0 0 10f", "cclkd clkd 0 4f", "cq q 0 3f",
        "cup up 0 12f", "cdn dn 0 12f", "cmd md 0 12f", "crst3 rst3 0 12f",
    ]
    table = transient(corner, name, lines, "v(clk0) v(d2p) v(d2n)", stop, minutes)
    table["v(xdut.d2p)"] = table.pop("v(d2p)")
    table["v(xdut.d2n)"] = table.pop("v(d2n)")
    return table


def probe_delays(corner):
    """Loop delay of each single section in one run; other codes add them up.

    Code 0 takes two periods, one of each bit direction, and every other code
    one period. dsel moves a quarter period before its clk0 edge, when clk0 is
    low and the comparator holds the bit that dout already carries, so an
    edge that the change makes on clkd cannot move dout.
    """
    periods = PROBE_SETTLE + PROBE_BASE + len(PROBE_CODES) - 1
    first = first_clock(PATH_RELEASE)
    steps = [(0.0, PROBE_CODES[0])]
    for i, code in enumerate(PROBE_CODES[1:]):
        steps.append((first + (PROBE_SETTLE + PROBE_BASE + i - 0.25) * TS, code))
    table = run_path(corner, "probe", steps, periods)
    edges = clock_edges(table, corner)[PROBE_SETTLE:periods]
    delays = measure.loop_delays(edges, dac_edges(table), TS)
    if delays.size != edges.size:
        raise BenchError(f"{edges.size - delays.size} probe periods without a DAC edge")
    measured = measure.probe_code_delays(delays, PROBE_CODES, PROBE_BASE)
    return measure.predict_codes(measured), measured, table["cpu_s"]


# ---- linear swing of an integrator ----------------------------------------

def swing_sweep(corner, cell, span=0.02, points=801):
    """DC sweep of an integrator's OTA input; returns differential output and gain."""
    name = f"swing_{cell}"
    # The cell takes its bias from eld_bias, as in the loop, and the other
    # integrator's bias output drives a diode.
    other = "ib2" if cell == "int1" else "ib1"
    lines = [
        f"vsup vdd 0 {corner.vdd}",
        f"vcms vcm 0 {corner.vcm}",
        f"vrefps vrefp 0 {corner.vrefp}",
        f"ibias vdd ibias {corner.ibias}",
        "rbias vdd ibias 1meg",
        "xbias ibias vrefp vcm ib1 ib2 pb nb vdd 0 eld_bias",
        f"xload {other} {other} 0 0 sg13_lv_nmos w=2u l=1u",
        "vdiff vd 0 0",
        "egp gp vcm vd 0 0.5",
        "egn gn vcm vd 0 -0.5",
        f"x1 vcm vcm vcm vcm sp sn gp gn outp outn cm cm {'ib1' if cell == 'int1' else 'ib2'} vcm"
        f" vdd vdd 0 {cell}",
    ]
    control = [f"dc vdiff {-span} {span} {2 * span / (points - 1):.6g}",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
               f"wrdata {name}.dat v(outp) v(outn)"]
    deck = write_deck(corner, name, lines, control)
    run_ngspice(deck, 5)
    table = read_table(deck.parent / f"{name}.dat", ["v-sweep", "v(outp)", "v(outn)"])
    vd = table["v-sweep"]
    vout = table["v(outp)"] - table["v(outn)"]
    gain = np.gradient(vout, vd)
    if np.median(gain) < 0:
        vd, vout, gain = vd[::-1], vout[::-1], -gain[::-1]
    vout, keep = np.unique(vout, return_index=True)
    return vout, gain[keep]
