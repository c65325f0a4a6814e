#!/usr/bin/env python3
# ==========================================================================
# replica.py  Replica loop phase margin by Tian's method
# ==========================================================================
"""The eld_bias port list has no split for its replica loop, so the loop is
opened in a copy of the cell taken from the very netlist that signoff hands
over. Only the gate of the feedback input device is moved to a new node, and
Tian's voltage and current injections are placed between it and the replica
node, with eld_comp loading pb and nb."""

import math
import os
import re
import subprocess
import sys

import numpy as np

CELL = "eld_bias"
SENSE_DEVICE = "xinfb"
SENSE_NODE = "rep"
RESISTOR = "xrep"
OPEN_CELL = "eld_bias_open"


# --------------------------------------------------------------------------
# Netlist surgery
# --------------------------------------------------------------------------
def open_loop_copy(netlist):
    """Return a copy of eld_bias with the feedback gate on the new port loop_in.

    The replica resistor is also fed through vprobe, a zero-volt source from
    the replica node, so that its current can be read."""
    pattern = re.compile(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends\b.*?$" % CELL,
                         re.IGNORECASE | re.MULTILINE | re.DOTALL)
    match = pattern.search(netlist)
    if match is None:
        raise ValueError("no .subckt %s in the netlist" % CELL)
    ports, body = match.group(1).split(), match.group(2)

    lines, moved, probed = [], 0, 0
    for line in body.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == SENSE_DEVICE:
            if tokens[2] != SENSE_NODE:
                raise ValueError("%s gate is %s, not %s" % (SENSE_DEVICE, tokens[2], SENSE_NODE))
            tokens[2] = "loop_in"
            line = " ".join(tokens)
            moved += 1
        elif tokens and tokens[0].lower() == RESISTOR:
            if SENSE_NODE not in tokens[1:3]:
                raise ValueError("%s does not end on %s" % (RESISTOR, SENSE_NODE))
            tokens[tokens.index(SENSE_NODE, 1)] = "rep_probe"
            lines.append("vprobe %s rep_probe 0" % SENSE_NODE)
            line = " ".join(tokens)
            probed += 1
        lines.append(line)
    if moved != 1:
        raise ValueError("found %d lines for %s" % (moved, SENSE_DEVICE))
    if probed != 1:
        raise ValueError("found %d lines for %s" % (probed, RESISTOR))

    header = ".subckt %s %s %s loop_in" % (OPEN_CELL, " ".join(ports), SENSE_NODE)
    return "\n".join([header] + lines + [".ends %s" % OPEN_CELL]) + "\n"


# --------------------------------------------------------------------------
# Loop gain and phase margin
# --------------------------------------------------------------------------
def loop_gain(voltage_run, current_run):
    """Tian's return ratio from the two injections.

    Each run holds v(rep), v(loop_in) and i(vinj), where vinj is the voltage
    source from rep (minus) to loop_in (plus) and the current source pushes
    into loop_in."""
    v_ret1, v_fwd1, _ = voltage_run
    _, _, i_ret2 = current_run
    t_voltage = -v_ret1 / v_fwd1
    t_current = i_ret2 / (1.0 - i_ret2)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing of |T|."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size or not np.all(np.isfinite(gain)):
        raise ValueError("loop gain is empty or not finite")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies are not increasing")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise ValueError("loop gain is below one at the lowest frequency")
    if np.real(gain[0]) <= 0.0:
        raise ValueError("loop feedback is positive at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below one")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, crossing


def read_ac(path, columns):
    """Read a wrdata file of complex vectors: frequency and one pair per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 3 * columns:
        raise ValueError("%s holds %s, expected %d columns" % (path, data.shape, 3 * columns))
    freq = data[:, 0]
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return freq, vectors


# --------------------------------------------------------------------------
# Deck
# --------------------------------------------------------------------------
DECK = """* replica loop gain, eld_bias opened at the feedback gate
.include {header}
.include {netlist}
{open_cell}
.param inj_v=1 inj_i=0

* supplies and references
vsup   vsup   0      {{vdd}}
rsup   vsup   vdd    0.5
vref   vrefs  0      {{vrefp}}
rref   vrefs  vrefp  10
vcms   vcms   0      {{vcm}}
rcm    vcms   vcm    10
iib    vsup   ibias  {{ibias}}
rib    vsup   ibias  1meg

* device under test and loads
xbias  ibias vrefp vcm ib1 ib2 pb nb vdd 0 rep loop_in {open_cell_name}
xcomp  0 0 0 0 outp outn pb nb vcm vdd 0 eld_comp
xl1    ib1    ib1    0 0 sg13_lv_nmos w=2u l=1u
xl2    ib2    ib2    0 0 sg13_lv_nmos w=2u l=1u
rlp    outp   vcm    300
rln    outn   vcm    300

* injections
vinj   loop_in rep   dc 0 ac {{inj_v}}
iinj   0     loop_in dc 0 ac {{inj_i}}

.control
set num_threads=1
op
let i_replica_ua = 1e6*i(v.xbias.vprobe)
print i_replica_ua
alterparam inj_v=1
alterparam inj_i=0
reset
ac dec 40 1e3 1e10
wrdata {voltage_file} v(rep) v(loop_in) i(vinj)
alterparam inj_v=0
alterparam inj_i=1
reset
ac dec 40 1e3 1e10
wrdata {current_file} v(rep) v(loop_in) i(vinj)
.endc
.end
"""


def build_deck(header, netlist, workdir):
    with open(netlist) as handle:
        opened = open_loop_copy(handle.read())
    return DECK.format(header=header, netlist=netlist, open_cell=opened,
                       open_cell_name=OPEN_CELL,
                       voltage_file=os.path.join(workdir, "tian_v.txt"),
                       current_file=os.path.join(workdir, "tian_i.txt"))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print("replica: %s is not set" % missing, file=sys.stderr)
        return 2

    deck_path = os.path.join(workdir, "replica.sp")
    with open(deck_path, "w") as handle:
        handle.write(build_deck(header, netlist, workdir))
    for name in ("tian_v.txt", "tian_i.txt"):
        path = os.path.join(workdir, name)
        if os.path.exists(path):
            os.remove(path)

    run = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir,
                         capture_output=True, text=True)
    with open(os.path.join(workdir, "replica.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|fatal", run.stdout + run.stderr,
                                        re.IGNORECASE | re.MULTILINE):
        print("replica: ngspice failed, see replica.log", file=sys.stderr)
        return 1

    match = re.search(r"^i_replica_ua\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    if match is None:
        print("replica: no operating point current", file=sys.stderr)
        return 1
    current = float(match.group(1))

    freq, voltage_run = read_ac(os.path.join(workdir, "tian_v.txt"), 3)
    freq2, current_run = read_ac(os.path.join(workdir, "tian_i.txt"), 3)
    if not np.array_equal(freq, freq2):
        print("replica: the two AC runs have different frequencies", file=sys.stderr)
        return 1
    gain = loop_gain(voltage_run, current_run)
    margin, crossing = phase_margin(freq, gain)

    print("i_replica_ua = %.4f" % current)
    print("dc_loop_gain_db = %.2f" % (20 * math.log10(abs(gain[0]))))
    print("ugf_mhz = %.3f" % (crossing / 1e6))
    print("pm_deg = %.2f" % margin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
