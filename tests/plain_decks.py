"""A second path to the LNA's figures, for the window's acceptance test.

Each figure comes from a plain deck with its own analyses and meas lines, written here from
the kit's files, a copy of the schematic netlist with the point's sizes typed in, and the
bench circuit. Nothing here goes through lauwin.spice's runner or lauwin.measure.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

CIRCUIT = """Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0 ac 1
Rsrc src sense 50
Vsense sense in 0
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna
"""

# two tones of equal available power, 890 and 910 MHz, in series with the 50 ohm source
TWO_TONES = """Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vlow src mid dc 0 sin(0 AMPLITUDE 890meg)
Vhigh mid 0 dc 0 sin(0 AMPLITUDE 910meg)
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna
"""

# IIP3 at -30 dBm, or at -40 dBm where the products do not rise 2.5 to 3.5 dB/dB from -30 to -25 dBm
TONE_DBM = -30
NEXT_DBM = -25
LOW_DBM = (-40, -35)
SLOPE_DB = (2.5, 3.5)

# one control block a figure, each ending in 'NAME = value'
CONTROL = {
    "idd_ma": """op
let idd = -i(vdd) * 1000
echo "idd_ma = $&idd"
""",
    "gain_db": """ac lin 1 900meg 900meg
let gain = db((v(outp) - v(outn)) / v(in))
echo "gain_db = $&gain"
""",
    "f3db_ghz": """ac dec 400 10meg 20g
let gain = db((v(outp) - v(outn)) / v(in))
meas ac peak max gain from=300meg to=1g
meas ac fpeak max_at gain from=300meg to=1g
let drop = peak - 3
meas ac cut when gain=drop fall=1 from=$&fpeak
let ghz = cut / 1e9
echo "f3db_ghz = $&ghz"
""",
    "s11_db": """ac lin 141 300meg 1g
let zin = v(in) / i(vsense)
let s11 = db((zin - 50) / (zin + 50))
meas ac worst max s11
echo "s11_db = $&worst"
""",
    "nf_db": """noise v(outp, outn) vsrc lin 1 900meg 900meg 1
setplot noise1
let ratio = onoise_spectrum^2 / onoise_rsrc^2
let nf = 10 * log10(1 + (ratio - 1) * (TEMPERATURE + 273.15) / 290)
echo "nf_db = $&nf"
""",
    "ibcg_headroom_v": """op
let room = v(vdd) - v(ibcg)
echo "ibcg_headroom_v = $&room"
""",
    "ibcs_headroom_v": """op
let room = v(vdd) - v(ibcs)
echo "ibcs_headroom_v = $&room"
""",
}


def bin_amplitude(name: str, megahertz: int) -> str:
    """A meas line for the amplitude of one 10 MHz bin of the spectrum, half a bin either side."""
    return (f"let low = {megahertz / 10 - 0.5} * step\n"
            f"let high = {megahertz / 10 + 0.5} * step\n"
            f"meas sp {name} max amplitude from=$&low to=$&high\n")


# 1024 samples 97.65625 ps apart span 100 ns, so every tone and product sits on a bin. ngspice
# labels its bins 1 / (1023 * step) apart, so the meas lines go by bin number. The window must
# stay rectangular: ngspice's Hanning is the symmetric one, which leaks a tone two bins over
# at -71 dB, into the product bins.
CONTROL["iip3_dbm"] = f"""tran 97.65625p 619.90234375n 520n 5p
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set specwindow=none
fft vout
let amplitude = mag(vout)
let samples = 2 * (length(frequency) - 1)
echo "samples = $&samples"
let step = frequency[1]
{bin_amplitude("im3_low", 870)}{bin_amplitude("tone_low", 890)}{bin_amplitude("tone_high", 910)}{bin_amplitude("im3_high", 930)}
let im3_low_db = db(im3_low)
let im3_high_db = db(im3_high)
let tone_low_db = db(tone_low)
let tone_high_db = db(tone_high)
echo "im3_low_db = $&im3_low_db"
echo "im3_high_db = $&im3_high_db"
echo "tone_low_db = $&tone_low_db"
echo "tone_high_db = $&tone_high_db"
"""


def header(corner) -> str:
    res = corner.res or "nom"
    cap = corner.cap or "nom"
    rescap = f"res_{corner.res}__cap_{corner.cap}" if corner.res else "res_typical__cap_typical"
    files = [f"continuous/parameters_fet_{corner.process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines)


def typed_in(text: str, values: dict[str, float]) -> str:
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param {name} = )\S+$", rf"\g<1>{value:.10g}", text, flags=re.M)
        assert count == 1, f"no '.param {name}' line to type {value} into"
    return text


def spectrum_lines(folder: Path, deck: str) -> dict[str, float]:
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"{folder / 'deck.log'}: ngspice exited {done.returncode}"
    return dict((match[1], float(match[2])) for match in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M))


def two_tones(corner, params: str, netlist: str, level_dbm: float, folder: Path) -> dict[str, float]:
    """Tone and product levels in dB at one tone power."""
    folder.mkdir(parents=True, exist_ok=True)

    # available power A^2 / (8 * 50 ohm) of a tone whose EMF has amplitude A
    amplitude = (8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) ** 0.5
    circuit = TWO_TONES.replace("AMPLITUDE", f"{amplitude:.10g}")
    deck = "\n".join([f"Plain deck for iip3_dbm at {level_dbm} dBm", header(corner), params, netlist, circuit,
                      ".control", CONTROL["iip3_dbm"], ".endc", ".end", ""])
    found = spectrum_lines(folder, deck)

    # a padded record would put the tones between bins
    assert found.get("samples") == 1024, f"{folder / 'deck.log'}: the spectrum is of {found.get('samples')} samples"
    names = ("im3_low_db", "im3_high_db", "tone_low_db", "tone_high_db")
    assert all(name in found for name in names), f"{folder / 'deck.log'}: no tone or product level"
    return found


def intercept(corner, params: str, netlist: str, folder: Path) -> float:
    """IIP3 from the larger product and the tone beside it, at the lower level of a pair that rises 3 dB/dB."""
    for level, other in ((TONE_DBM, NEXT_DBM), LOW_DBM):
        first = two_tones(corner, params, netlist, level, folder / f"m{-level}dbm")
        second = two_tones(corner, params, netlist, other, folder / f"m{-other}dbm")
        side = "low" if first["im3_low_db"] >= first["im3_high_db"] else "high"
        slope = (second[f"im3_{side}_db"] - first[f"im3_{side}_db"]) / (other - level)
        if SLOPE_DB[0] <= slope <= SLOPE_DB[1]:
            return level + (first[f"tone_{side}_db"] - first[f"im3_{side}_db"]) / 2
    raise AssertionError(f"{folder}: the products rise {slope:.2f} dB/dB from {level} to {other} dBm")


def figure(name: str, corner, values: dict[str, float], folder: Path) -> float:
    """One figure of the LNA at one corner and point, from a deck of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    sizes = {key: value for key, value in values.items() if not key.startswith("i_")}
    biases = {key: value for key, value in values.items() if key.startswith("i_")}
    netlist = typed_in((ROOT / "build/netlist/lna.spice").read_text(), sizes)
    params = typed_in((ROOT / "designs/lna/lna.param").read_text(), biases)
    if name == "iip3_dbm":
        return intercept(corner, params, netlist, folder)

    control = CONTROL[name].replace("TEMPERATURE", f"{corner.temp}")
    deck = "\n".join([f"Plain deck for {name}", header(corner), params, netlist, CIRCUIT,
                      ".control", control, ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    found = re.findall(rf"^{name} = (\S+)$", done.stdout, re.M)
    assert done.returncode == 0 and len(found) == 1, f"{folder / 'deck.log'}: no single {name}"
    return float(found[0])
