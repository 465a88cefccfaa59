# ==========================================================================
# model_bench.py   Model parameters from block runs, against the channel
# ==========================================================================
"""Command bench of the model.

Figures named model_* come from the model with the parameters of this run,
block_* from the block decks directly, and transistor_* from the channel
transient, every one at the corner that signoff sets.
"""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from primereceiver import clocks, demod, electrode, model, posts
from primereceiver.posts import number, setting
from primereceiver.tighten import tighten
from primereceiver.model import Parameters
from primereceiver.waveforms import DataError, read_figures, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PARAMETER_FILE = "model_parameters.json"

# --------------------------------------------------------------------------
# Plan of the channel transient, in periods of f, as the admittance bench
# --------------------------------------------------------------------------

FREQUENCY      = 10e3
RESET_PERIODS  = 0.125
OFF_PERIODS    = 0.75
ON_PERIODS     = 2
MEAS_PERIODS   = 2.25
CYCLES         = 1
STOP_PERIODS   = 3.25
STEPS_A_PERIOD = 400

# The channel deck runs the divider as logic, whose flip-flops set no step
CHANNEL_STEPS_A_PERIOD = 100

LARGE_SIGNAL_FREQUENCY = 100e3

# The large-signal run at 100 kHz waits a whole period after switch-on, where
# the electrode's double layer settles with a time constant of about 2 us
LARGE_ON_PERIODS     = 2
LARGE_MEAS_PERIODS   = 3
LARGE_STOP_PERIODS   = 4
LARGE_STEPS_A_PERIOD = 400
CLOCK_AMPLITUDE        = 0.3e-6      # A, diode current swing in the clock run
BAND                   = (100.0, 100e3)
BAND_POINTS            = 301
INTEGRATION_TIMES      = (10e-3, 1.0)

# Fit ranges of the block responses, Hz
BOOSTER_FIT   = (10.0, 1e6)
OPEN_LOOP_FIT = (10.0, 300e3)
POLE_FIT      = (1e3, 300e3)


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

# Front end as the channel wires it, with the booster output BST and the
# M_CG gate CG as ports, probes on the I mixer's legs and both mixers held in
# one phase. The wire loads are those of receiver.
FRONT = """
.subckt front ELEC BST CG OUTP OUTN VDD
xsel     ELEC VTEST TEST TESTCAP X SENSE VDD 0           input_select
xtia     X SENSE VCMP BST CG D DR PB NB PON VDD 0          tia
xmirror  D DR VBC ISI IRI ISQ IRQ 0                        mirror
vpsi     ISI ISIM 0
vpri     IRI IRIM 0
xmixi    ISIM IRIM VDD 0 OUTP OUTN VDD 0                   mixer
xmixq    ISQ IRQ VDD 0 OUTQP OUTQN VDD 0                   mixer
xbias    IBIAS PB NB VBC PON DR VDD 0                         bias
ibias    VDD IBIAS 1u
vcm      VCMS 0 1.25
rvcm     VCMS VCMP 10k
vtest    VTS 0 1.25
rtest    VTS VTEST 10
vsel     TEST 0 0
vcap     TESTCAP 0 0
cw_x     X     0 50f
cw_sense SENSE 0 20f
cw_d     D     0 30f
cw_dr    DR    0 30f
cw_isi   ISI   0 20f
cw_iri   IRI   0 20f
cw_isq   ISQ   0 20f
cw_irq   IRQ   0 20f
cout1    OUTP  0 2p
cout2    OUTN  0 2p
cout3    OUTQP 0 2p
cout4    OUTQN 0 2p
.ends front
"""

AC_DECK = """model_front: Zin, current transfer and noise of the front end
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/electrode.sp"
@FRONT@
vdd    VDD 0 {vdd}

* Loop closed, electrode at the pad
vexc   EXC 0 dc 1.25 ac 1
rexc   EXC RE 10
xel    WE RE electrode
vprobe WE ELEC 0
cpad   ELEC 0 1p
xc     ELEC CGC CGC OUTP OUTN VDD front

* Loop open at AC: CG held at its operating point through a large inductor
vexco  EXCO 0 dc 1.25 ac 1
rexco  EXCO REO 10
xelo   WEO REO electrode
vprobo WEO ELECO 0
cpado  ELECO 0 1p
xo     ELECO BSTO CGO OUTPO OUTNO VDD front
lopen  BSTO CGO 1e9
copen  CGO 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

op
let pad_offset_mv = 1e3*(v(elec) - 1.25)
let leg_dc_ua = -1e6*i(v.xc.vpsi)
let replica_dc_ua = -1e6*i(v.xc.vpri)
let output_dc_v = v(outp)
print pad_offset_mv leg_dc_ua replica_dc_ua output_dc_v

ac dec 10 10 10meg
let zin = v(elec)/i(vprobe)
let zin_open = v(eleco)/i(vprobo)
let d_node = v(xc.d)/i(vprobe)
let legs = (i(v.xc.vpri) - i(v.xc.vpsi))/i(vprobe)
let transimpedance = v(outp,outn)/i(vprobe)
wrdata ac.txt zin zin_open d_node legs transimpedance

* Noise frequencies with the transimpedance at the same points
ac dec 5 100 100k
let transimpedance = v(outp,outn)/i(vprobe)
let legs = (i(v.xc.vpri) - i(v.xc.vpsi))/i(vprobe)
wrdata noise_gain.txt transimpedance legs

* The spectral densities are the plot before the integrated noise
noise v(outp,outn) vexc dec 5 100 100k 1
setplot previous
wrdata noise.txt all
.endc
.end
"""

LARGE_SIGNAL_DECK = """model_large_signal: current transfer of the electrode and 50 kOhm currents at 100 kHz
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/benches/electrode.sp"
@FRONT@
.param fexc=100k ton=0
vdd    VDD 0 {vdd}

vexce  EXCE 0 sin(1.25 20m {fexc} {ton})
rexce  EXCE REE 10
xele   WEE REE electrode
vprobe WEE ELECE 0
cpade  ELECE 0 1p
xe     ELECE CGE CGE OUTPE OUTNE VDD front

vexck  EXCK 0 sin(1.25 20m {fexc} {ton})
rexck  EXCK REK 10
rcal   REK WEK 50k
vprobk WEK ELECK 0
cpadk  ELECK 0 1p
xk     ELECK CGK CGK OUTPK OUTNK VDD front

.options reltol=1e-4 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
let frequency = @FREQUENCY@
let period = 1/frequency
let t_on = @LARGE_ON@*period
let t_stop = @LARGE_STOP@*period
let t_max = period/@LARGE_STEPS@
alterparam fexc = $&frequency
alterparam ton = $&t_on
reset
save i(vprobe) i(vprobk) i(v.xe.vpsi) i(v.xe.vpri) i(v.xk.vpsi) i(v.xk.vpri)
tran $&t_max $&t_stop 0 $&t_max
wrdata large.txt i(vprobe) i(vprobk) i(v.xe.vpsi) i(v.xe.vpri) i(v.xk.vpsi) i(v.xk.vpri)
.endc
.end
"""

# Squarer and divider with the mixers that they switch. The mixers take their
# legs from the mirror, whose diodes are copies of the tia's fed by currents
# as the common-gate drains feed them.
CLOCK_DECK = """model_clock: LO timing, quadrature and mixer conversion at 10 kHz
.include "@HEADER@"
.include "@NETLIST@"
.param fexc=10k ton=0 trst=0 amp=@AMPLITUDE@

xsquare REFIN CK4 VDD 0 ref_squarer
xdiv    CK4 RESET_N LOI LOIB LOQ LOQB VDD 0 divider
xbias   IBIAS PB NB VBC PON DR VDD 0 bias
xmirror D DR VBC ISI IRI ISQ IRQ 0 mirror
vpsi    ISI ISIP 0
vpri    IRI IRIP 0
vpsq    ISQ ISQP 0
vprq    IRQ IRQP 0
xmixi   ISIP IRIP LOI LOIB OUTIP OUTIN VDD 0 mixer
xmixq   ISQP IRQP LOQ LOQB OUTQP OUTQN VDD 0 mixer

vdd     VDD  0 {vdd}
ibias   VDD  IBIAS 1u
vref    REFS 0 sin(0.9 0.1 {4*fexc})
rref    REFS REFIN 10k
vrst    RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst    RSTS RESET_N 1k

iin     VDD  D  sin(5u {amp} {fexc} {ton})
rin     D    0  200meg
xmd1    D    D  ND  0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2    ND   D  0   0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
irin    VDD  DR dc 5u
rrin    DR   0  200meg
xmdr1   DR   DR NDR 0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdr2   NDR  DR 0   0 sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

cw_d     D     0 30f
cw_dr    DR    0 30f
cw_isi   ISI   0 20f
cw_iri   IRI   0 20f
cw_isq   ISQ   0 20f
cw_irq   IRQ   0 20f
cw_ck4   CK4   0 10f
cw_loi   LOI   0 15f
cw_loib  LOIB  0 15f
cw_loq   LOQ   0 15f
cw_loqb  LOQB  0 15f
cout1    OUTIP 0 2p
cout2    OUTIN 0 2p
cout3    OUTQP 0 2p
cout4    OUTQN 0 2p

.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
let frequency = @FREQUENCY@
let period = 1/frequency
let t_reset = @RESET@*period
let t_on = @ON@*period
let t_stop = @STOP@*period
let t_max = period/@STEPS@
alterparam fexc = $&frequency
alterparam ton = $&t_on
alterparam trst = $&t_reset
reset
save v(loi) v(loib) v(loq) v(loqb) v(outip) v(outin) v(outqp) v(outqn) i(vpsi) i(vpri) i(vpsq) i(vprq)
tran $&t_max $&t_stop 0 $&t_max
wrdata clock.txt v(loi) v(loib) v(loq) v(loqb) v(outip) v(outin) v(outqp) v(outqn) i(vpsi) i(vpri) i(vpsq) i(vprq)
.endc
.end
"""

# The whole channel with the divider as its RTL (receiver_logic), because the
# raw phase is compared with the model's, whose LO delay the clock deck takes
# from the routed divider. The counter's transistors decide neither.
CHANNEL_DECK = """model_channel: raw electrode phase of the whole receiver at 10 kHz
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/cells/receiver.spice"
.include "@ROOT@/cells/divider_logic.spice"
.include "@ROOT@/benches/electrode.sp"
.param fexc=10k aexc=20m ton=0 trst=0

xdut VDD 0 IBIAS VCMP ELEC VTEST TEST TESTCAP REFIN RESET_N OUTIP OUTIN OUTQP OUTQN receiver_logic

vdd    VDD  0 {vdd}
ibias  VDD  IBIAS 1u
vcm    VCMS 0 1.25
rvcm   VCMS VCMP 10k
vtest  VTS  0 1.25
rtest  VTS  VTEST 10
vsel   TESTS 0 0
rsel   TESTS TEST 1k
vcap   CAPS 0 0
rcap   CAPS TESTCAP 1k

vref   REFS 0 sin(0.9 0.1 {4*fexc})
rref   REFS REFIN 10k
vrst   RSTS 0 pwl(0 0 {trst} 0 {trst+10n} {vdd})
rrst   RSTS RESET_N 1k

vexc   EXC  0 sin(1.25 {aexc} {fexc} {ton})
rexc   EXC  RE 10
xel    WE   RE electrode
rswel  WE   ELEC 1e-3
cpad   ELEC 0 1p

cout1  OUTIP 0 2p
cout2  OUTIN 0 2p
cout3  OUTQP 0 2p
cout4  OUTQN 0 2p

.options reltol=1e-4 abstol=1e-13 vntol=1e-7 trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
let frequency = @FREQUENCY@
let period = 1/frequency
let t_reset = @RESET@*period
let t_on = @ON@*period
let t_stop = @STOP@*period
let t_max = period/@CHANNEL_STEPS@
alterparam fexc = $&frequency
alterparam ton = $&t_on
alterparam trst = $&t_reset
shell bash "@ROOT@/rtl/cosim/build.sh" "@ROOT@"
reset
save v(outip) v(outin) v(outqp) v(outqn) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)
tran $&t_max $&t_stop 0 $&t_max
wrdata channel.txt v(outip) v(outin) v(outqp) v(outqn) v(xdut.ck4) v(xdut.loi) v(xdut.loib) v(xdut.loq) v(xdut.loqb)
.endc
.end
"""


def deck_text(template, header, netlist, frequency=FREQUENCY):
    values = {
        "@FRONT@":     FRONT,
        "@HEADER@":    str(header),
        "@NETLIST@":   str(netlist),
        "@ROOT@":      str(ROOT),
        "@FREQUENCY@": f"{frequency:.12g}",
        "@RESET@":     f"{RESET_PERIODS:g}",
        "@ON@":        f"{ON_PERIODS:g}",
        "@STOP@":      f"{STOP_PERIODS:g}",
        "@STEPS@":     f"{STEPS_A_PERIOD:d}",
        "@CHANNEL_STEPS@": f"{CHANNEL_STEPS_A_PERIOD:d}",
        "@LARGE_ON@":    f"{LARGE_ON_PERIODS:g}",
        "@LARGE_STOP@":  f"{LARGE_STOP_PERIODS:g}",
        "@LARGE_STEPS@": f"{LARGE_STEPS_A_PERIOD:d}",
        "@AMPLITUDE@": f"{CLOCK_AMPLITUDE:.6g}",
    }
    text = template
    for key, value in values.items():
        text = text.replace(key, value)
    return text


# --------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------

# Lines of an ngspice log that void a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                     r"|singular matrix|no such vector|not available", re.IGNORECASE)


def check_log(text, name):
    """Raise BenchError on the first line of an ngspice log that voids the run."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: ngspice reports '{line.strip()}'")


def simulate(directory, decks):
    """Run each deck of {NAME: text} as NAME.sp in directory, side by side.

    Every run is one ngspice process on one thread. The logs are checked
    only after all have ended, so a failed run leaves no process behind.
    """
    runs = []
    for name, text in decks.items():
        deck = directory / f"{name}.sp"
        deck.write_text(text, encoding="utf-8")
        log = directory / f"{name}.log"
        handle = open(log, "w", encoding="utf-8")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=directory,
                                   stdout=handle, stderr=subprocess.STDOUT)
        runs.append((name, log, handle, process))

    for name, log, handle, process in runs:
        process.wait()
        handle.close()
    for name, log, handle, process in runs:
        if process.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {process.returncode}, see {log}")
        check_log(log.read_text(encoding="utf-8", errors="replace"), name)


# --------------------------------------------------------------------------
# Readers
# --------------------------------------------------------------------------

def read_table(path, columns, scale="frequency"):
    """Return {name: array} from a wrdata file of a frequency analysis.

    The first column is the scale. A name that heads two neighbouring columns
    is a complex vector (real, imaginary); a column repeating the scale is
    dropped. Every name in columns must be present.
    """
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a text file") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows:
        raise DataError(f"{path}: empty file")

    names = [name.lower() for name in rows[0]]
    if names[0] != scale:
        raise DataError(f"{path}: first column is '{names[0]}', not '{scale}'")
    if len(rows) < 2:
        raise DataError(f"{path}: no data rows")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise DataError(f"{path}: non-numeric value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: NaN or infinite value")

    table = {scale: data[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if name == scale and np.array_equal(data[:, column], data[:, 0]):
            column += 1
        elif column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            if name in table:
                raise DataError(f"{path}: column '{name}' repeated")
            table[name] = data[:, column]
            column += 1

    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise DataError(f"{path}: missing column(s) {', '.join(missing)}")
    if np.any(np.diff(table[scale]) <= 0):
        raise DataError(f"{path}: {scale} does not increase")
    return table


NOISE_COMPONENT = re.compile(r"^(.*)[._](1overf|thermal|shot|flicker|id|ig|igb|igd|igs|"
                             r"rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|rbody|rhead)$")


def noise_elements(table):
    """Output noise density of each element, {path: array}, from a noise table.

    ngspice names an element's total onoise.m.PATH.MODEL or onoise_r.PATH and
    adds a vector for each of its parts, named after the total with a suffix.
    Only the totals are kept, and their root sum of squares must equal
    onoise_spectrum.
    """
    if "onoise_spectrum" not in table:
        raise DataError("noise table lacks onoise_spectrum")
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    present = set(names)
    totals = {}
    for name in names:
        match = NOISE_COMPONENT.match(name)
        if match and match.group(1) in present:
            continue
        totals[name] = np.asarray(table[name], dtype=float)
    if not totals:
        raise DataError("noise table holds no element noise")

    summed = np.sqrt(sum(value ** 2 for value in totals.values()))
    spectrum = np.asarray(table["onoise_spectrum"], dtype=float)
    if not np.allclose(summed, spectrum, rtol=1e-3, atol=0):
        raise DataError("element noise does not add up to onoise_spectrum")
    return totals


def element_path(name):
    """Path tokens of an element from its noise vector's name.

    ngspice writes onoise.NAME or onoise_NAME, where NAME is the element's
    flattened name: a type letter and the path (m.xc.xtia.x0.MODEL for a
    transistor, whose last token is its model), or the bare name of an
    element at the top level.
    """
    match = re.match(r"^onoise[._](.+)$", name)
    if not match:
        raise DataError(f"noise vector '{name}' is not an element's")
    tokens = match.group(1).split(".")
    if len(tokens) == 1:
        return tokens
    if tokens[0] == "m":
        return tokens[1:-1]
    return tokens[1:]


# --------------------------------------------------------------------------
# Netlist roles for the noise groups
# --------------------------------------------------------------------------

def read_subcircuits(path):
    """{subcircuit: {instance: (kind, nets, model)}} for X lines of a netlist.

    kind is 'mos', 'res' or 'cap' from the kit model's name.
    """
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot be read ({error.strerror})") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells, current = {}, None
    for line in joined:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1].lower()
            cells[current] = {}
        elif head == ".ends":
            current = None
        elif current and head.startswith("x"):
            words = [token.lower() for token in tokens[1:] if "=" not in token]
            model_index = next((i for i, word in enumerate(words)
                                if word.startswith("sky130_fd_pr__")), None)
            if model_index is None:
                continue
            model_name = words[model_index]
            if "fet" in model_name:
                kind = "mos"
            elif "res" in model_name:
                kind = "res"
            elif "cap" in model_name:
                kind = "cap"
            else:
                kind = "other"
            cells[current][head] = (kind, words[:model_index], model_name)
    return cells


TIA_GATES = {
    "d":     "diode",
    "drd":   "replica",
    "sense": "booster",
    "vcm":   "booster",
    "nb":    "booster",
    "n1":    "booster",
    "n2":    "booster",
}


def tia_roles(devices):
    """Noise group of each tia device from the net at its gate, and of each
    resistor from the filter that its chain joins."""
    roles = {}
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for instance, (kind, nets, _) in devices.items():
        if kind == "res":
            parent[root(nets[0])] = root(nets[1])

    for instance, (kind, nets, _) in devices.items():
        if kind == "mos":
            drain, gate, source = nets[0], nets[1], nets[2]
            ends = {drain, source}
            if gate == "pbf":
                roles[instance] = "current_source" if "x" in ends else "replica"
            elif gate == "cg":
                roles[instance] = "common_gate" if "d" in ends else "replica"
            else:
                roles[instance] = TIA_GATES.get(gate, "other")
        elif kind == "res":
            chain = root(nets[0])
            if chain in (root("pb"), root("pbf")):
                roles[instance] = "bias"
            elif chain in (root("dr"), root("drd")):
                roles[instance] = "replica"
            else:
                roles[instance] = "booster"
    return roles


def mirror_roles(devices):
    roles = {}
    for instance, (kind, nets, _) in devices.items():
        if kind != "mos":
            continue
        gate, ends = nets[1], {nets[0], nets[2]}
        if gate == "d":
            roles[instance] = "signal_legs"
        elif gate == "dr":
            roles[instance] = "replica"
        elif any(net.startswith("is") for net in ends):
            roles[instance] = "signal_legs"
        else:
            roles[instance] = "replica"
    return roles


def mixer_roles(devices):
    return {instance: ("mixer_loads" if kind == "res" else "mixer_switches")
            for instance, (kind, _, _) in devices.items()}


def noise_group(tokens, roles):
    """Group of an element of the closed-loop copy xc, or None for the others."""
    if tokens[0] == "xel":
        return "electrode"
    if tokens[0] != "xc":
        return None
    block = tokens[1] if len(tokens) > 1 else ""
    instance = tokens[2] if len(tokens) > 2 else ""
    if block == "rvcm":
        return "vcm_source"
    if block == "xsel":
        return "input_select"
    if block == "xbias":
        return "bias"
    if block in ("xtia", "xmirror", "xmixi"):
        return roles[block].get(instance, "other")
    return "other"


def grouped_noise(totals, roles):
    """Output noise density squared of each group, {group: array}."""
    groups = {}
    for name, density in totals.items():
        tokens = element_path(name)
        group = noise_group(tokens, roles)
        if group is None:
            continue
        groups[group] = groups.get(group, 0) + density ** 2
    return groups


# --------------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------------

def band(frequency, limits):
    low, high = limits
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 3:
        raise DataError(f"fewer than three points between {low:g} and {high:g} Hz")
    return inside


def fit_pole(frequency, response, limits=POLE_FIT):
    """DC value and pole of response = H0 / (1 + jf/f_p), by least squares on
    1/response = 1/H0 + jf/(H0 f_p). Returns (H0, f_p)."""
    inside = band(frequency, limits)
    f, inverse = frequency[inside], 1 / response[inside]
    weight = np.abs(inverse)
    rows = np.concatenate([np.column_stack([np.ones_like(f), np.zeros_like(f)]) / weight[:, None],
                           np.column_stack([np.zeros_like(f), f]) / weight[:, None]])
    target = np.concatenate([inverse.real, inverse.imag]) / np.concatenate([weight, weight])
    (a, b), *_ = np.linalg.lstsq(rows, target, rcond=None)
    if not (a > 0 and b > 0):
        raise DataError("response does not fit one pole")
    return 1 / a, a / b


def fit_booster(frequency, closed, opened, limits=BOOSTER_FIT):
    """Booster loop gain A = Z_open / Z_closed - 1 fitted to
    A0 / ((1 + jf/f_b)(1 + jf/f_2)) in log magnitude and phase.
    Returns (A0, f_b, f_2)."""
    inside = band(frequency, limits)
    f = frequency[inside]
    if np.any(closed[inside] == 0):
        raise DataError("input impedance is zero")
    gain = opened[inside] / closed[inside] - 1
    if np.any(gain == 0):
        raise DataError("the booster shows no loop gain")

    top = int(np.argmax(f))
    start = np.log([abs(gain[0]), abs(gain[0]) / abs(gain[top]) * f[top], 100 * f[top]])

    def residual(x):
        a0, fb, f2 = np.exp(np.clip(x, -50, 50))
        error = np.log(a0 / ((1 + 1j * f / fb) * (1 + 1j * f / f2)) / gain)
        return np.concatenate([error.real, error.imag])

    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success or np.max(np.abs(result.fun)) > 0.05:
        raise DataError("booster loop gain does not fit two poles within 5 %")
    a0, fb, f2 = np.exp(result.x)
    return float(a0), float(min(fb, f2)), float(max(fb, f2))


def fit_noise(frequency, density, poles=None):
    """Levels of density = S_w + S_1k (1 kHz/f), with the filter and loop
    parts of model.group_noise besides when poles = (f_c, f_h) is given, by
    least squares relative to the density with every level at or above
    zero. Returns the levels and the worst relative error."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if s.shape != f.shape or s.size < 2:
        raise DataError("noise density and frequencies do not match")
    if np.any(s < 0) or not np.all(np.isfinite(s)):
        raise DataError("noise density is negative or not finite")
    flicker = model.FLICKER_REFERENCE / f
    columns = [np.ones_like(f), flicker]
    if poles is not None:
        filter_pole, loop_pole = poles
        low = 1 / (1 + (f / filter_pole) ** 2)
        high = (f / loop_pole) ** 2 / (1 + (f / loop_pole) ** 2)
        columns += [low, flicker * low, low * high, flicker * low * high]
    if not np.any(s > 0):
        return [0.0] * len(columns), 0.0
    weight = np.where(s > 0, s, s[s > 0].min())
    rows = np.column_stack(columns) / weight[:, None]
    levels, _ = nnls(rows, s / weight)
    fitted = np.column_stack(columns) @ levels
    return [float(level) for level in levels], float(np.max(np.abs(fitted - s) / weight))


FILTER_POLES = np.geomspace(100, 10e3, 41)
LOOP_POLES   = np.geomspace(30, 3e3, 41)


def fit_filtered_noise(frequency, density):
    """fit_noise with the filter pole f_c and the loop pole f_h taken from a
    grid of 41 x 41 log-spaced values for the least error.
    Returns (S_w, S_1k, S_fw, S_f1k, S_lw, S_l1k, f_c, f_h)."""
    best = None
    for filter_pole in FILTER_POLES:
        for loop_pole in LOOP_POLES:
            levels, error = fit_noise(frequency, density, (filter_pole, loop_pole))
            if best is None or error < best[0]:
                best = (error, levels, filter_pole, loop_pole)
    _, levels, filter_pole, loop_pole = best
    return (*levels, float(filter_pole), float(loop_pole))


# --------------------------------------------------------------------------
# Block runs
# --------------------------------------------------------------------------

def front_parameters(directory):
    """Input stage, current path, loads and noise from the front-end deck."""
    ac = read_table(directory / "ac.txt",
                    ("zin", "zin_open", "d_node", "legs", "transimpedance"))
    f = ac["frequency"]
    dc = read_figures(directory / "model_front.log",
                      ("pad_offset_mv", "leg_dc_ua", "replica_dc_ua", "output_dc_v"))

    open_loop, open_pole = fit_pole(f, ac["zin_open"], OPEN_LOOP_FIT)
    gain, pole, second = fit_booster(f, ac["zin"], ac["zin_open"])
    d_resistance, d_pole = fit_pole(f, ac["d_node"])
    leg_gm, mirror_pole = fit_pole(f, ac["legs"] / ac["d_node"])
    load, output_pole = fit_pole(f, -ac["transimpedance"] / ac["legs"], (1e3, 3e6))
    transfer = d_resistance * leg_gm

    values = dict(
        open_loop_impedance  = open_loop,
        open_loop_pole       = open_pole,
        booster_gain         = gain,
        booster_pole         = pole,
        booster_second_pole  = second,
        d_resistance         = d_resistance,
        d_pole               = d_pole,
        leg_transconductance = leg_gm,
        mirror_pole          = mirror_pole,
        bias_current         = dc["leg_dc_ua"] * 1e-6 / transfer,
        load_resistance      = load,
        output_pole          = output_pole,
    )
    measured = dict(
        zin=ac["zin"], frequency=f, legs=ac["legs"],
        pad_offset_mv=dc["pad_offset_mv"], leg_dc_ua=dc["leg_dc_ua"],
    )
    return values, measured


def noise_parameters(directory, netlist, temp_c):
    """Fitted noise groups. Each element's output density is referred to the
    pad by the transimpedance at its frequency. The booster's group becomes
    e_n^2 over the sensed admittance squared, and groups that enter after the
    current path are fitted with its response taken out."""
    gain = read_table(directory / "noise_gain.txt", ("transimpedance", "legs"))
    table = read_table(directory / "noise.txt", ("onoise_spectrum",))
    f = table["frequency"]
    if len(f) != len(gain["frequency"]) or not np.allclose(f, gain["frequency"], rtol=1e-9):
        raise DataError("noise and transimpedance frequencies differ")

    cells = read_subcircuits(netlist)
    for cell in ("tia", "mirror", "mixer"):
        if cell not in cells:
            raise DataError(f"{netlist}: no subcircuit {cell}")
    roles = {"xtia":    tia_roles(cells["tia"]),
             "xmirror": mirror_roles(cells["mirror"]),
             "xmixi":   mixer_roles(cells["mixer"])}
    groups = grouped_noise(noise_elements(table), roles)
    referred = {name: value / np.abs(gain["transimpedance"]) ** 2 for name, value in groups.items()}

    admittance = electrode.admittance(f, temp_c)
    sensed = np.abs(1 / (1 / admittance + model.R_EXCITATION) + 2j * np.pi * f * model.C_PAD) ** 2
    shaping = np.abs(gain["legs"] / gain["legs"][0]) ** 2

    values = {}
    for group, (side, kind) in model.NOISE_GROUPS.items():
        density = referred.get(group, np.zeros_like(f))
        if kind == "voltage":
            density = density / sensed
        if side == "output":
            density = density * shaping
        if kind == "filtered":
            levels = fit_filtered_noise(f, density)
            names = ("noise_white", "noise_flicker", "noise_filtered_white",
                     "noise_filtered_flicker", "noise_loop_white", "noise_loop_flicker",
                     "filter_pole", "loop_pole")
        else:
            levels, _ = fit_noise(f, density)
            names = ("noise_white", "noise_flicker")
        values.update({f"{group}_{name}": level for name, level in zip(names, levels)})

    total = np.sqrt(sum(referred.values()))
    spectrum = table["onoise_spectrum"] / np.abs(gain["transimpedance"])
    return values, dict(frequency=f, total=total, spectrum=spectrum)


def large_signal_parameters(directory, bias_current):
    """Change of the current transfer with amplitude at 100 kHz.

    k(a) = k0 (1 + beta (a/I_B)^2) for the electrode's and the 50 kOhm
    resistor's currents, so beta = (r - 1) / (x_el^2 - r x_cal^2) with
    r = k_el / k_cal and x the amplitudes over I_B.
    """
    wave = read_wrdata(directory / "large.txt",
                       ("time", "i(vprobe)", "i(vprobk)", "i(v.xe.vpsi)", "i(v.xe.vpri)",
                        "i(v.xk.vpsi)", "i(v.xk.vpri)"))
    f = LARGE_SIGNAL_FREQUENCY
    start = LARGE_MEAS_PERIODS / f

    def phasor(signal):
        return clocks.fundamental(wave["time"], signal, f, start, CYCLES)

    pad_el, pad_cal = phasor(wave["i(vprobe)"]), phasor(wave["i(vprobk)"])
    leg_el = phasor(wave["i(v.xe.vpri)"] - wave["i(v.xe.vpsi)"])
    leg_cal = phasor(wave["i(v.xk.vpri)"] - wave["i(v.xk.vpsi)"])
    if pad_el == 0 or pad_cal == 0:
        raise DataError("no pad current in the large-signal run")
    ratio = (leg_el / pad_el) / (leg_cal / pad_cal)
    x_el, x_cal = abs(pad_el) / bias_current, abs(pad_cal) / bias_current
    beta = (ratio - 1) / (x_el ** 2 - ratio * x_cal ** 2)
    return dict(large_signal_real=beta.real, large_signal_imag=beta.imag,
                large_signal_frequency=f)


def clock_parameters(directory, load_resistance):
    """LO delay, quadrature error, mixer conversion and output offset."""
    names = ("time", "v(loi)", "v(loib)", "v(loq)", "v(loqb)", "v(outip)", "v(outin)",
             "v(outqp)", "v(outqn)", "i(vpsi)", "i(vpri)", "i(vpsq)", "i(vprq)")
    wave = read_wrdata(directory / "clock.txt", names)
    f, period = FREQUENCY, 1 / FREQUENCY
    start = MEAS_PERIODS * period
    time = wave["time"]

    def phase(lead, lag):
        return cmath.phase(clocks.fundamental(time, wave[lead] - wave[lag], f, start, CYCLES))

    for name in ("v(loi)", "v(loq)"):
        clocks.lo_phase(time, wave[name], f, start, CYCLES)
    phase_i = phase("v(loi)", "v(loib)")
    phase_q = phase("v(loq)", "v(loqb)")

    edge = model.reference_edge(f, RESET_PERIODS * period)
    delay = (-(phase_i + math.pi / 2) / (2 * math.pi * f) - edge) % period
    if delay > period / 2:
        delay -= period
    quadrature = math.degrees(phase_i - phase_q) - 90
    quadrature = (quadrature + 180) % 360 - 180

    leg_i = clocks.fundamental(time, wave["i(vpri)"] - wave["i(vpsi)"], f, start, CYCLES)
    leg_q = clocks.fundamental(time, wave["i(vprq)"] - wave["i(vpsq)"], f, start, CYCLES)
    on = demod.demodulate(wave, f, start, CYCLES)
    off = demod.demodulate(wave, f, OFF_PERIODS * period, CYCLES)

    gain = 2 / math.pi * load_resistance
    ideal = -gain * ((leg_i * cmath.exp(-1j * phase_i)).real
                     - 1j * (leg_q * cmath.exp(-1j * phase_q)).real)
    if ideal == 0:
        raise DataError("no leg current in the clock run")
    conversion = (on - off) / ideal
    return dict(
        lo_frequency          = f,
        lo_delay              = delay,
        quadrature_error      = quadrature,
        conversion_efficiency = abs(conversion),
        conversion_phase      = math.degrees(cmath.phase(conversion)),
        output_offset_i       = off.real,
        output_offset_q       = -off.imag,
    )


def channel_phase(directory, supply):
    """Raw phase in degrees of the electrode in the channel transient, whose
    LO clocks must divide CK4 by four over both windows."""
    wave = read_wrdata(directory / "channel.txt",
                       ("time",) + demod.OUTPUTS + (posts.CLOCK,) + posts.LO)
    period = 1 / FREQUENCY
    posts.check_lo(wave, FREQUENCY,
                   [(start * period, (start + CYCLES) * period)
                    for start in (OFF_PERIODS, MEAS_PERIODS)], supply)
    on = demod.demodulate(wave, FREQUENCY, MEAS_PERIODS * period, CYCLES)
    off = demod.demodulate(wave, FREQUENCY, OFF_PERIODS * period, CYCLES)
    signal = on - off
    if signal == 0:
        raise DataError("the channel shows no electrode signal")
    return math.degrees(cmath.phase(signal))


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

def wrapped(angle):
    return (angle + 180) % 360 - 180


def run(tight_channel=False):
    """Run the decks at the corner that signoff sets and return the figures.

    With tight_channel, the channel deck runs at ten times tighter
    tolerances and step, as `make tolerance` runs the plain decks.
    """
    directory = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    corner = setting("SIGNOFF_CORNER")
    temp_c = number("SIGNOFF_TEMP")
    supply = number("SIGNOFF_VDD")
    for path in (directory, header, netlist):
        if not path.exists():
            raise BenchError(f"{path} does not exist")

    def deck(template, frequency=FREQUENCY):
        return deck_text(template, header, netlist, frequency)

    # The two long transients run side by side, to keep a planted fault's
    # rerun of this bench short
    simulate(directory, {"model_front": deck(AC_DECK),
                         "model_large_signal": deck(LARGE_SIGNAL_DECK, LARGE_SIGNAL_FREQUENCY)})
    channel = deck(CHANNEL_DECK)
    if tight_channel:
        channel = tighten(channel)
    simulate(directory, {"model_clock": deck(CLOCK_DECK),
                         "model_channel": channel})
    return analyse(directory, netlist, corner, temp_c, supply)


def analyse(directory, netlist, corner, temp_c, supply):
    """Parameters and figures from the outputs of the decks in directory."""
    front, measured = front_parameters(directory)
    noise, noise_check = noise_parameters(directory, netlist, temp_c)
    values = dict(temperature=temp_c, supply=supply, **front, **noise)
    values.update(large_signal_parameters(directory, front["bias_current"]))
    values.update(clock_parameters(directory, front["load_resistance"]))
    parameters = Parameters(**values)

    path = directory / PARAMETER_FILE
    model.save_parameters(parameters, path, corner)
    parameters = model.load_parameters(path)
    return figures(parameters, measured, noise_check, channel_phase(directory, supply))


def figures(p, measured, noise_check, transistor_phase):
    """Printed figures of one corner."""
    t_reset = RESET_PERIODS / FREQUENCY
    admittance = model.electrode_admittance(p, FREQUENCY)
    model_phase = model.raw_phase(p, FREQUENCY, admittance, t_reset)

    frequencies = np.geomspace(*BAND, BAND_POINTS)
    band_magnitude, band_phase = model.worst_band_error(p, frequencies)

    f = measured["frequency"]
    at_10k = int(np.argmin(np.abs(f - 10e3)))
    at_100k = int(np.argmin(np.abs(f - 100e3)))
    fitted = model.current_transfer(p, f[[at_10k, at_100k]])
    transfer_fit = np.degrees(np.angle(fitted / measured["legs"][[at_10k, at_100k]]))
    zin_fit = np.abs(model.input_impedance(p, f[at_100k]) / measured["zin"][at_100k]) - 1
    noise_fit = np.abs(model.input_noise(p, noise_check["frequency"],
                                         model.electrode_admittance(p, noise_check["frequency"]))
                       / noise_check["spectrum"] - 1)
    noise_10k = model.input_noise(p, 10e3, model.electrode_admittance(p, 10e3))

    short, long = INTEGRATION_TIMES
    return [
        ("phase_error_deg",                 abs(wrapped(model_phase - transistor_phase))),
        ("model_raw_phase_deg",             model_phase),
        ("transistor_raw_phase_deg",        transistor_phase),
        ("model_zin_10k_ohm",               abs(complex(model.input_impedance(p, 10e3)))),
        ("model_zin_100k_ohm",              abs(complex(model.input_impedance(p, 100e3)))),
        ("block_zin_100k_ohm",              abs(measured["zin"][at_100k])),
        ("model_zin_fit_pct",               100 * abs(zin_fit)),
        ("model_transfer_fit_deg",          float(np.max(np.abs(transfer_fit)))),
        ("model_d_pole_khz",                p.d_pole / 1e3),
        ("model_mirror_pole_khz",           p.mirror_pole / 1e3),
        ("model_transfer_phase_10k_deg",    math.degrees(cmath.phase(complex(model.current_transfer(p, 10e3))))),
        ("model_lo_delay_ns",               p.lo_delay * 1e9),
        ("model_quadrature_error_deg",      p.quadrature_error),
        ("model_conversion_efficiency",     p.conversion_efficiency),
        ("model_band_magnitude_error_pct",  band_magnitude),
        ("model_band_phase_error_deg",      band_phase),
        ("model_input_noise_10k_pa",        float(noise_10k) * 1e12),
        ("model_noise_fit_pct",             100 * float(np.max(noise_fit))),
        ("model_clocked_noise_10k_pa",      model.clocked_noise(p, 10e3, admittance) * 1e12),
        ("model_min_admittance_ns",         model.min_admittance(p, 10e3, long) * 1e9),
        ("model_min_admittance_10ms_ns",    model.min_admittance(p, 10e3, short) * 1e9),
        ("model_compression_ua",            model.compression_amplitude(p) * 1e6),
        ("model_dynamic_range_db",          model.dynamic_range_db(p, 10e3, long)),
        ("block_pad_offset_mv",             measured["pad_offset_mv"]),
    ]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--tight-channel"]):
        print("usage: python3 -m primereceiver.model_bench [--tight-channel]", file=sys.stderr)
        sys.exit(2)
    try:
        results = run(tight_channel=bool(argv))
    except (BenchError, DataError, model.ParameterError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in results:
        print(f"{name} = {value:.6e}")


if __name__ == "__main__":
    main()
