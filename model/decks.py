"""ngspice decks of the model bench, on the transistors and on the Verilog-A model."""

import os
import re
import subprocess
from pathlib import Path

from meas.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
TOP_LEVEL = ROOT / "ip" / "micwake.spice"
SEQUENCER = ROOT / "build" / "logic" / "micwake_seq.vvp"
MODEL = ROOT / "build" / "model" / "micwake.osdi"
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

FREQ = 403e6
LOAD_OHM = 5e3
LOAD_FARAD = 0.3e-12
SOURCE_OHM = 50.0

# Short wake run: enable at 0.1 us, the envelope read over the last 0.4 us of 1.9 us
WAKE_ENABLE = 0.1e-6
WAKE_STOP = 1.9e-6
WAKE_SETTLE = 0.4e-6
WAKE_XTRTOL = 7

# The model's ideal reactive states lose about 0.25 dB of input amplitude to Gear at the
# transistor benches' 0.1 ns step, so the model's tone runs take 20 ps steps. The wake runs keep
# 0.1 ns, because they read a ratio against the settled level and match the transistors' run.
MODEL_STEP = 20e-12

# The compress bench's step, a whole number of periods after the start
COMPRESS_STEP = 121 / FREQ
COMPRESS_SMALL_DBM = -50
COMPRESS_LARGE_DBM = -30
TONE_DBM = -40


class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise DataError(f"not run by signoff: {' '.join(missing)} not set")
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.name = environ["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddd = float(environ["SIGNOFF_VDDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise DataError(f"unreadable corner value ({error})") from None
        for path in (self.header, self.netlist, SEQUENCER, MODEL):
            if not path.is_file():
                raise DataError(f"{path} is missing (run make build first)")

    def describe(self):
        return f"{self.name} ({self.vdd:g} V, {self.vddd:g} V vddd, {self.temp:g} C)"


# Deck assembly

def top_level():
    """The micwake subcircuit without its .include lines, whose blocks come from the netlist."""
    lines = [line for line in TOP_LEVEL.read_text().splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt micwake ") for line in lines):
        raise DataError(f"{TOP_LEVEL} holds no micwake subcircuit")
    return "\n".join(lines)


def expand(path, drop_reference=False):
    """A bench file with its .include lines resolved: the top level dropped, other files inlined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\.include\s+(\S+)", line, flags=re.IGNORECASE)
        if not found:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        included = (Path(path).parent / found.group(1)).resolve()
        if included == TOP_LEVEL.resolve():
            continue
        if not included.is_file():
            raise DataError(f"{path}: included file {found.group(1)} is missing")
        lines.append(expand(included, drop_reference))
    if drop_reference:
        # The model has no bias generator, so the bench reference (bref, into iref) is left out
        kept = [line for line in lines if not line.lower().startswith("bref ")]
        if Path(path).name == "sequencer.inc" and len(kept) != len(lines) - 1:
            raise DataError(f"{path}: no single bench reference bref to leave out of a model deck")
        lines = kept
    return "\n".join(lines)


def transistor_deck(corner, title, body):
    return "\n".join([f"* {title}", f".include {corner.header}", f".include {corner.netlist}", top_level(),
                      body, ".end", ""])


def bench_deck(corner, name):
    """One of the project's bench decks on the corner's netlist, as signoff would run it."""
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    title, _, body = expand(path).partition("\n")
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    # The deck's own .param vdd comes after the header, and the last one of a name wins
    corner_params = f".param vdd={corner.vdd:g} vddd={corner.vddd:g}"
    body, count = re.subn(r"(?im)^\.control\s*$", f"{corner_params}\n.control", body, count=1)
    if count != 1:
        raise DataError(f"{path} has no .control section")
    return "\n".join([title, f".include {corner.header}", f".include {corner.netlist}", top_level(), body,
                      ".end", ""])


def model_deck(corner, title, card, body):
    return "\n".join([f"* {title}", f".include {corner.header}", card, body, ".end", ""])


def card_text(corner, parameters, comment):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return f"* {comment}\n.model micwake_fit micwake vddd={corner.vddd:g} {values}\n"


# Running

def spiceinit(directory, with_model):
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        if not (kit / f"{name}.osdi").is_file():
            raise DataError(f"{kit / name}.osdi is missing, PDK_ROOT must name the IHP kit")
        lines.append(f"osdi {kit / name}.osdi")
    if with_model:
        lines.append(f"osdi {MODEL}")
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


def benign_reversal(line):
    """The Icarus shim's note that ngspice cut back a step taken just after a sequencer output.

    The RTL then waits until ngspice catches up. Its events are clock edges 41.7 ns apart, so a
    step back of under 1 ns moves none of them."""
    found = re.match(r"Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!", line.strip())
    return bool(found) and 0 <= float(found.group(1)) - float(found.group(2)) < 1e-9


def run(directory, name, text, with_model=False, timeout=900):
    """Write NAME.sp in its own folder and run ngspice on it; any error fails the bench."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    spiceinit(directory, with_model)
    (directory / f"{name}.sp").write_text(text)
    environ = os.environ | {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True, text=True,
                              timeout=timeout, env=environ)
    except subprocess.TimeoutExpired:
        raise DataError(f"{directory / name}.sp: ngspice ran over {timeout} s") from None
    log = done.stdout + done.stderr
    (directory / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if (re.match(r"\s*(error|fatal)\b", line, flags=re.IGNORECASE) or "aborted" in line.lower()
                  or "timestep too small" in line.lower()) and not benign_reversal(line)]
    if done.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit code {done.returncode}"
        raise DataError(f"{directory / name}.sp failed: {detail} (see {name}.log)")
    return directory


# Deck bodies

PORT_AND_LOAD = f"""
* 50 Ohm port
vs src 0 dc 0 ac 1
rs src port {SOURCE_OHM:g}
vm port in 0

* mixer input
rl out 0 {LOAD_OHM:g}
cl out 0 {LOAD_FARAD:g}
"""

WRITE = """set wr_vecnames
set wr_singlescale"""

PORT_VECTORS = """let v1 = v(in)
let i1 = i(vm)
let vout = v(out)"""


def transistor_ac(corner):
    # The output is driven by itest with the port's source at zero, for the output impedance
    body = f"""{PORT_AND_LOAD}
* supplies and controls
vdd vdd 0 {{vdd}}
iref vdd iref 10u
ven en_d 0 {{vddd}}
vfs fs_d 0 0

xdut in out iref en_d fs_d vdd 0 micwake
itest 0 out dc 0 ac 0

.control
op
{WRITE}
ac dec 20 1e6 10e9
{PORT_VECTORS}
wrdata input_wide.txt v1 i1 vout
ac lin 11 401e6 406e6
{PORT_VECTORS}
wrdata input_band.txt v1 i1 vout
alter @vs[acmag] = 0
alter @itest[acmag] = 1
ac lin 11 401e6 406e6
let vout = v(out)
wrdata output_band.txt vout
.endc"""
    return transistor_deck(corner, "micwake model bench: wide AC, input and output", body)


def model_ac(corner, card):
    body = f"""{PORT_AND_LOAD}
ven en 0 {{vddd}}
nlna in out en 0 micwake_fit

.control
{WRITE}
ac lin 11 401e6 406e6
{PORT_VECTORS}
wrdata input_band.txt v1 i1 vout
.endc"""
    return model_deck(corner, "micwake model: AC over the band", card, body)


def model_noise(corner, card):
    # As the noise bench: a noiseless source, its 290 K noise added by meas.noise
    body = f"""
vs src 0 dc 0 ac 1
rs src in {SOURCE_OHM:g} noisy=0
ven en 0 {{vddd}}
nlna in out en 0 micwake_fit
rl out 0 {LOAD_OHM:g}
cl out 0 {LOAD_FARAD:g}

.control
op
noise v(out) vs lin 11 401e6 406e6 1
setplot noise1
{WRITE}
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc"""
    return model_deck(corner, "micwake model: noise over the band", card, body)


WAKE_CONTROL = f"""
.control
{{save}}
tran {{step:g}} {{stop:.9g}} 0 {{step:g}}
let vin = v(in)
let vout = v(out)
let idd = {{supply}}
let ven = v(en_d)
{WRITE}
wrdata wake.txt vin vout idd ven
.endc"""


def transistor_wake(corner):
    # The wake body and the sequencer in d_cosim, as the bench with fs held low has them, but with fs
    control = WAKE_CONTROL.format(save="save v(in) v(out) i(vdd) v(en_d)", supply="-i(vdd)", stop=WAKE_STOP,
                                  step=1e-10)
    # ngspice lowers trtol to 1 in a circuit with XSPICE devices unless xtrtol is set
    control = control.replace(".control\n", f".control\nset xtrtol={WAKE_XTRTOL}\n", 1)
    body = (f".param fs_allow=1 t_enable={WAKE_ENABLE:g}\n" + expand(BENCHES / "wake_body.inc") + "\n"
            + expand(BENCHES / "sequencer.inc") + control)
    return transistor_deck(corner, "micwake model bench: short wake-up with the sequencer", body)


def model_wake(corner, card, stop=WAKE_STOP, enable_line=None):
    """The model with the sequencer driving its en, and an enable source of the caller's if given."""
    sequencer = expand(BENCHES / "sequencer.inc", drop_reference=True)
    if enable_line is not None:
        sequencer, count = re.subn(r"(?m)^ven en_src 0 .*$", enable_line, sequencer)
        if count != 1:
            raise DataError("sequencer.inc has no single enable source ven to replace")
    body = f"""
.param fs_allow=1 t_enable={WAKE_ENABLE:g}
vddd vddd 0 {{vddd}}
{sequencer}

* 403 MHz tone at -50 dBm available, 50 Ohm source
vrf src 0 sin(0 2m {FREQ:g})
rs src in {SOURCE_OHM:g}
nlna in out en_d 0 micwake_fit
rl out 0 {LOAD_OHM:g}
cl out 0 {LOAD_FARAD:g}
""" + WAKE_CONTROL.format(save="save v(in) v(out) v(en_d)", supply="0 * v(in)", stop=stop,
                                 step=1e-10)
    return model_deck(corner, "micwake model: wake-up with the sequencer", card, body)


# The model behind the 50 Ohm port and into the mixer load, enabled
MODEL_AT_PORT = f"""rs src in {SOURCE_OHM:g}
ven en 0 {{vddd}}
nlna in out en 0 micwake_fit
rl out 0 {LOAD_OHM:g}
cl out 0 {LOAD_FARAD:g}"""


def model_tone_run(corner, card, title, sources, name, stop, start=0.0):
    """A transient of the model from the given sources at node src, written to name.txt."""
    body = f"""
{sources}
{MODEL_AT_PORT}

.control
save v(src) v(in) v(out)
tran {MODEL_STEP:g} {stop:.9g} {start:.9g} {MODEL_STEP:g}
let vsrc = v(src)
let vin = v(in)
let vout = v(out)
{WRITE}
wrdata {name}.txt vsrc vin vout
.endc"""
    return model_deck(corner, title, card, body)


def model_compress(corner, card, stop=2.5e-6):
    sources = f""".param freq={FREQ:g} t_step={COMPRESS_STEP:.9g}
vsmall src mid sin(0 2m {{freq}})
vlarge mid 0 sin(0 18m {{freq}} {{t_step}})"""
    return model_tone_run(corner, card, "micwake model: -50 dBm then -30 dBm at 403 MHz", sources, "compress", stop)


def model_tones(corner, card, pin_dbm=TONE_DBM):
    sources = f""".param pin_dbm={pin_dbm:g}
.param v_tone = {{sqrt(8 * {SOURCE_OHM:g} * 1m * pwr(10, pin_dbm / 10))}}
vlow src_low 0 sin(0 {{v_tone}} 402e6)
vhigh src src_low sin(0 {{v_tone}} 403e6)"""
    return model_tone_run(corner, card, "micwake model: two tones at 402 and 403 MHz", sources, "tones", 3e-6, 1.5e-6)


def model_levels(corner, card, levels_dbm, hold):
    """One 403 MHz tone stepped through levels_dbm, each held for hold seconds."""
    points = []
    for index, dbm in enumerate(levels_dbm):
        points += [f"{index * hold + (1 / FREQ if index else 0):.9g} {{voc({dbm:g})}}",
                   f"{(index + 1) * hold:.9g} {{voc({dbm:g})}}"]
    sources = f""".func voc(dbm) {{0.02 * pow(10, (dbm + 30) / 20)}}
vamp amp 0 pwl({' '.join(points)})
bsrc src 0 v = v(amp) * sin(2 * pi * {FREQ:g} * time)"""
    return model_tone_run(corner, card, "micwake model: gain against input power at 403 MHz", sources, "p1db",
                          len(levels_dbm) * hold)
