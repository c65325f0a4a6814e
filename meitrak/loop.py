# ==========================================================================
# loop.py  Whole-loop runs, delay trim and swing sweeps
# ==========================================================================
import numpy as np

from meitrak import measure
from meitrak.bench import (TCLK, TS, RESET_RELEASE, BenchError, board, read_table,
                           resource_seconds, run_ngspice, write_deck)

LOOP_NODES = ["clk0", "dout", "xdut.d2p", "xdut.d2n", "xdut.o1p", "xdut.o1n",
              "xdut.o2p", "xdut.o2n"]


def first_clock():
    """Approximate time of the first clk0 rising edge after reset."""
    return RESET_RELEASE + TCLK


# The trapezoidal rule stopped on a too small time step in most loop runs, so
# Gear is used. A looser truncation error (trtol=30) cut the steps per period
# from 311 to 233 in the 20-clock pilot with the same tau_d within 0.1 %.
# Gear also stops in most loop runs, with a time step near 1e-21 s and vdd
# named as the node. A second try on a shifted time grid gets through in most
# of them. The 1 Tohm shunt on every node leaks under 1 pA, against 10 fC a
# transition, and did not cure the stops.
INTEGRATION = ((".options method=gear trtol=30 rshunt=1e12", 500e-12),
               (".options method=gear trtol=30 rshunt=1e12", 370e-12))


def run_loop(corner, name, inp, inn, dsel, clocks, extra_nodes=(), minutes=40):
    """Run the whole loop for a number of clk0 periods and return its waveforms."""
    stop = first_clock() + clocks * TS + TS / 2
    nodes = list(LOOP_NODES) + list(extra_nodes)
    vectors = " ".join(f"v({n})" for n in nodes) + " i(vsup) i(vrefps) i(vrefns)"
    lines = board(corner, inp, inn, dsel, stop)
    return transient(corner, name, lines, vectors, stop, minutes)


def transient(corner, name, lines, vectors, stop, minutes):
    """One transient, repeated once on a shifted time grid if it stops."""
    started = resource_seconds()
    for attempt, (options, step) in enumerate(INTEGRATION):
        control = [f"save {vectors}", f"tran {step:.3g} {stop:.6g}",
                   "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                   f"wrdata {name}.dat {vectors}"]
        deck = write_deck(corner, name, lines + [options], control)
        try:
            _, wall, _ = run_ngspice(deck, minutes)
        except BenchError as error:
            if "timestep too small" not in str(error).lower() or attempt:
                raise
            log_path = deck.with_suffix(".log")
            log_path.rename(log_path.with_suffix(".first.log"))
            print(f"{name}: time step too small, repeated on a shifted time grid", flush=True)
            continue
        break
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

PROBE_CODES = (0, 1, 2, 4, 8, 16)
PROBE_PERIODS = 3
PROBE_SETTLE = 3


def run_path(corner, name, dsel, clocks, minutes=20):
    """The delay path alone: comparator, delay line, control logic and DAC.

    The comparator input is a bench square wave that changes sign in the
    middle of every period, so the bit toggles in every period from the
    first clock on, without the start-up of the loop filter. The DAC and the
    control outputs carry the loads that they see in the loop.
    """
    stop = first_clock() + clocks * TS + TS / 2
    lines = board(corner, corner.vcm, corner.vcm, dsel, stop)[:-1] + [
        f"vcmp cmps 0 pulse({-0.025} {0.025} {first_clock() - TS / 2:.6g} 50p 50p "
        f"{TS - 50e-12:.6g} {2 * TS:.6g})",
        f"ecmpp cmpp vcm cmps 0 1",
        f"ecmpn cmpn vcm cmps 0 -1",
        "rcmpp cmpp qinp 1k", "rcmpn cmpn qinn 1k",
        "xcmp qinp qinn clk0 q qb vdd 0 comparator",
        "xdly clk0 clkd dsel0 dsel1 dsel2 dsel3 dsel4 vdd 0 delay_line",
        "xctrl clk rst_n q clkd clk0 dout doutb up dn md rst3 vdd 0 eld_ctrl",
        "xdac dout doutb d1p d1n d2p d2n vrefp vrefn vdd 0 dac",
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
    """Loop delay of each single section in one run; other codes add them up."""
    starts = [0.0] + [first_clock() + (PROBE_SETTLE + i * PROBE_PERIODS - 0.5) * TS
                      for i in range(1, len(PROBE_CODES))]
    table = run_path(corner, "probe", list(zip(starts, PROBE_CODES)),
                     PROBE_SETTLE + len(PROBE_CODES) * PROBE_PERIODS)
    edges = clock_edges(table, corner)
    dacs = dac_edges(table)
    measured = {}
    for i, code in enumerate(PROBE_CODES):
        first = PROBE_SETTLE + i * PROBE_PERIODS + 1
        ours = edges[first:first + PROBE_PERIODS - 1]
        measured[code] = float(np.mean(measure.loop_delays(ours, dacs, TS)))
    return measure.predict_codes(measured), measured, table["cpu_s"]


# ---- linear swing of an integrator ----------------------------------------

def swing_sweep(corner, cell, span=0.02, points=801):
    """DC sweep of an integrator's OTA input; returns differential output and gain."""
    name = f"swing_{cell}"
    lines = [
        f"vsup vdd 0 {corner.vdd}",
        f"vcms vcm 0 {corner.vcm}",
        f"ibias vdd ib {20e-6}",
        "rbias vdd ib 1meg",
        "vdiff vd 0 0",
        "egp gp vcm vd 0 0.5",
        "egn gn vcm vd 0 -0.5",
        f"x1 vcm vcm vcm vcm sp sn gp gn outp outn cm cm ib vcm vdd 0 {cell}",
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
