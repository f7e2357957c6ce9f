# ------------------------------------------------------------------
# blocks.py   block benches of the chain and their fitted figures
# ------------------------------------------------------------------

import math

import numpy as np

from .measure import split_pair
from .model import (BLOCKER_F, F1, F2, TONE_PEAK, WINDOW, Admittance, Amplifier, Blocker,
                    Blocks, Capacitor, Cubic, Elements, GmCell, Stage, biquad_admittances,
                    biquad_error_gain, feedback_admittance, products, tia_error_gain, tia_terms)
from .spice import (CELLS, KEEP_OP, BenchError, deck_text, instances, node_count, place,
                    run_deck, subckt_ports, top_instance, wire_loads)
from .tones import MeasureError, tone_phasors

TRAN = "tran 4n 10u 0 4n"

MODES = ("narrow", "wide")
AC_SWEEP = "ac dec 20 10k 100meg"

# frequency bands of the amplifier fits
FIT_LOW = (100e3, 1e6)
FIT_HIGH = (0.5e6, 5e6)

TIMER_HINT = ".nodeset v(xbias.timer)=1.0"

# output range: a 1 MHz tone whose envelope rises linearly to CLIP_TOP
# (differential peak, were the stage linear) over CLIP_RISE
CLIP_TOP = 3.0
CLIP_RISE = 20e-6
CLIP_TRAN = "tran 4n 21u 0 4n"
CLIP_COMPRESSION_DB = 1.0
CLIP_SOURCE = ["venvelope envelope 0 dc 0 pwl(0 0 1 0)"]

# blocker runs: full-scale tones with a BLOCKER_F tone of BLOCKER_PEAK at the
# Gm cell's pins, or its current at the TIA's virtual grounds
BLOCKER_PEAK = 10 ** (-11.5 / 20)

# The blocker runs take 1 ns steps, which ngspice holds at reltol 1e-4.
# With 2 ns it varied the step, and a varying step leaves a numerical product
# beside the real one. A tighter reltol varies the step as well.
BLOCKER_TRAN = "tran 1n 10u 0 1n"

# what each bench runs beside the in-band tones
PARTS = ("noise", "range", "oob", "blocker", "level")


# ==================================================================
# Raw file helpers
# ==================================================================

def plot_of(raws, name, kind="ac"):
    if kind == "noise":
        plots = [plot for plot in raws[name] if plot.plotname.startswith("Noise Spectral Density")]
    else:
        plots = [plot for plot in raws[name] if plot.complex == (kind == "ac")]
    if not plots:
        raise BenchError(f"{name}: no {kind} plot")
    return plots[0]


def vector(plot, text):
    """A differential pair 'v(a),v(b)' or one vector, as a numpy array."""
    names = split_pair(text)
    try:
        values = [np.asarray(plot.vector(name)) for name in names]
    except KeyError as error:
        raise BenchError(error.args[0]) from None
    return values[0] - values[1] if len(values) == 2 else values[0]


def at(plot, text, frequency):
    """A vector of an ac plot at a frequency of its sweep."""
    scale = np.asarray(plot.scale)
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"{frequency:g} Hz is not a point of the ac sweep")
    return complex(vector(plot, text)[index])


def phasors(plot, text, frequencies, window=WINDOW, tones=(F1, F2)):
    try:
        return tone_phasors(plot.scale, vector(plot, text), frequencies, window,
                            coherent_with=list(tones))
    except MeasureError as error:
        raise BenchError(str(error)) from None


def fit_amplifier(frequency, gain):
    """a0 from the low band, gain-bandwidth from the slope of 1 / A in the high band."""
    frequency, inverse = np.asarray(frequency), 1 / np.asarray(gain)
    low = (frequency >= FIT_LOW[0]) & (frequency <= FIT_LOW[1])
    high = (frequency >= FIT_HIGH[0]) & (frequency <= FIT_HIGH[1])
    if np.count_nonzero(low) < 3 or np.count_nonzero(high) < 3:
        raise BenchError("too few ac points for the amplifier fit")
    a0 = 1 / np.mean(inverse[low].real)
    gbw = np.sum(frequency[high] ** 2) / np.sum(frequency[high] * inverse[high].imag)
    if not (a0 > 0 and gbw > 0 and math.isfinite(a0) and math.isfinite(gbw)):
        raise BenchError(f"amplifier fit gives a0 = {a0:g} and gain-bandwidth = {gbw:g} Hz")
    return Amplifier(a0=float(a0), gbw=float(gbw))


def fit_admittance(frequency, admittance, at_frequency=1e6):
    index = int(np.argmin(np.abs(np.asarray(frequency) - at_frequency)))
    value = complex(admittance[index])
    return Admittance(g=value.real, c=value.imag / (2 * math.pi * frequency[index]))


def clip_lines(response, top, saved):
    """Control lines of the output-range run; top is an expression in h."""
    return ["ac lin 3 1.0meg 1.2meg", f"let h = mag({response})", f"let top = {top}",
            f"alter @venvelope[pwl] = [ 0 0 {CLIP_RISE:g} $&top ]",
            CLIP_TRAN, f"write {saved}",
            "alter @venvelope[pwl] = [ 0 0 1 0 ]"]


def output_range(plot, pair):
    """Differential peak output at which the 1 MHz gain has fallen by CLIP_COMPRESSION_DB.

    Each whole period of the ramp gives one gain, output over envelope, and
    the first period's gain is the linear reference.
    """
    time = np.asarray(plot.scale)
    out = vector(plot, pair)
    envelope = vector(plot, "v(envelope)")
    period = 1 / F1
    found = []
    for start in np.arange(period, CLIP_RISE + 1e-12, period):
        keep = (time >= start - 0.1 * period) & (time <= start + period + 1e-12)
        middle = np.interp(start + period / 2, time, envelope)
        if np.count_nonzero(keep) < 16 or middle <= 0:
            continue
        try:
            (amplitude,) = np.abs(tone_phasors(time[keep], out[keep], [F1], period))
        except MeasureError as error:
            raise BenchError(str(error)) from None
        found.append((amplitude, amplitude / middle))
    if len(found) < 4:
        raise BenchError("too few periods in the output-range run")
    reference = found[0][1]
    for (before, gain_before), (after, gain_after) in zip(found, found[1:]):
        drop_before = 20 * math.log10(gain_before / reference)
        drop_after = 20 * math.log10(gain_after / reference)
        if drop_after <= -CLIP_COMPRESSION_DB:
            fraction = (-CLIP_COMPRESSION_DB - drop_before) / (drop_after - drop_before)
            return float(before + fraction * (after - before))
    raise BenchError(f"the gain fell by less than {CLIP_COMPRESSION_DB:g} dB over the ramp")


def cubic_from(product_low, product_high, tone1, tone2, level=1.0):
    """Coefficient k of k x^3 from the products of x = Re(tone1, tone2 phasors)."""
    return Cubic(low=complex(product_low / (0.75 * tone1 ** 2 * np.conj(tone2))),
                 high=complex(product_high / (0.75 * tone2 ** 2 * np.conj(tone1))),
                 level=level)


def noise_groups(plot, groups):
    """Differential output density of each group of devices, from .noise summaries.

    groups maps a name to instance path prefixes. A device matched by none
    lands in 'other', and the sum must give back the total.
    """
    names = set(plot.names)

    def is_device(name):
        dot = name.rfind(".")
        return not any(char == "_" and index > dot and name[:index] in names
                       for index, char in enumerate(name))

    power = {group: 0.0 for group in groups}
    power["other"] = 0.0
    total = 0.0
    for name in plot.names:
        if not name.startswith("onoise_") or name == "onoise_spectrum" or not is_device(name):
            continue
        value = abs(float(plot.vectors[name][0].real)) ** 2
        total += value
        path = name[len("onoise_"):]
        path = path.split(".", 1)[1] if "." in path else path
        owner = next((group for group, prefixes in groups.items()
                      if any(path.startswith(prefix) for prefix in prefixes)), "other")
        power[owner] += value
    spectrum = abs(float(np.asarray(plot.vector("onoise_spectrum"))[0].real)) ** 2
    if spectrum <= 0 or abs(total - spectrum) > 1e-3 * spectrum:
        raise BenchError(f"noise summaries add to {math.sqrt(total):.4g} V/rtHz"
                         f" against a total of {math.sqrt(spectrum):.4g}")
    return {group: math.sqrt(value) for group, value in power.items()}


# ==================================================================
# Common bench parts
# ==================================================================

def supplies():
    return ["vdd   vdd  0  {vdd}", "vwide wide 0  0"]


def tone_sizing(response, scale):
    """Control lines that set amplitude1 and amplitude2 for TONE_PEAK at each tone, times scale.

    response is the output over the drive in the plot of 'ac lin 3 F1 F2'.
    """
    return ["ac lin 3 1.0meg 1.2meg", f"let h = mag({response})",
            f"let amplitude1 = {scale} * {TONE_PEAK / 2} / h[0]",
            f"let amplitude2 = {scale} * {TONE_PEAK / 2} / h[2]"]


def mode_lines(mode):
    value = "0" if mode == "narrow" else "$&supply"
    return ["let supply = @vdd[dc]", f"alter vwide dc = {value}"]


# ==================================================================
# Passive elements
# ==================================================================

# element, its cell, and the common-mode level of each terminal in the chain
ELEMENTS = [("r_f", "tia", "xrfp", "vocm", "vicm"),
            ("c_f", "tia", "xcfp", "vocm", "vicm"),
            ("r_1", "biquad", "xr1p", "vocm", "vicm"),
            ("r_2", "biquad", "xr2p", "vicm", "vicm"),
            ("r_3", "biquad", "xr3p", "vocm", "vicm"),
            ("c_1", "biquad", "xc1p", "vicm", "ground"),
            ("c_2", "biquad", "xc2p", "vocm", "vicm")]


def elements_bench(corner):
    body = supplies() + [
        top_instance("xbias", {"vgp": "vicm", "vgn": "vicm"}),
        "elevel_vocm level_vocm 0 vocm 0 1",
        "elevel_vicm level_vicm 0 vicm 0 1"]
    for name, cell, instance, high, low in ELEMENTS:
        words = instances(CELLS / f"{cell}.spice", cell)[instance]
        first, second = words[1], words[2]
        body += [f"vhigh_{name} high_{name} {'0' if high == 'ground' else 'level_' + high} dc 0 ac 1",
                 f"vlow_{name} low_{name} {'0' if low == 'ground' else 'level_' + low} dc 0",
                 place(words, {first: f"high_{name}", second: f"low_{name}"})]
    saved = " ".join(f"i(vlow_{name})" for name, *_ in ELEMENTS)
    control = ["op"]
    for mode in MODES:
        control += mode_lines(mode) + [AC_SWEEP, f"write elements_{mode}.raw {saved}"]
    outputs = [f"elements_{mode}.raw" for mode in MODES]
    raws = run_deck(corner.folder / "elements",
                    deck_text("passive elements bench", corner, body, control, [TIMER_HINT]),
                    outputs)
    values = {}
    for mode in MODES:
        plot = plot_of(raws, f"elements_{mode}.raw")
        frequency = np.asarray(plot.scale)
        index = int(np.argmin(np.abs(frequency - 1e6)))
        for name, *_ in ELEMENTS:
            admittance = vector(plot, f"i(vlow_{name})")
            if name.startswith("r_"):
                values.setdefault(name, float((1 / admittance[index]).real))
            else:
                capacitance = admittance / (2j * math.pi * frequency)
                values.setdefault(name, {})[mode] = Capacitor(frequency=frequency,
                                                             capacitance=capacitance)
    for name, value in values.items():
        for each in value.values() if isinstance(value, dict) else [value]:
            number = each.c if isinstance(each, Capacitor) else each
            if not (number > 0 and math.isfinite(number)):
                raise BenchError(f"element {name} measures {number:g}")
    return Elements(**values)


# ==================================================================
# Gm cell into the TIA's virtual grounds
# ==================================================================

# in-band levels against full scale, and the out-of-band tones of the oob bench
GM_LEVELS = {"inband": 1.0, "inband_half": 0.5}
OOB_F1, OOB_F2, OOB_TONE = 20e6, 38e6, 0.0316
OOB_WINDOW = 1e-6

GM_NOISE = {"gm_inverters": ["xgm.xm"], "gm_bias_resistors": ["xgm.xr"], "gm_other": ["xgm."],
            "tia_rf": ["xtia.xrf"], "tia_sinks": ["xtia.xsink"], "tia_banks": ["xtia.xcf"],
            "tia_ota": ["xtia.xota."], "bias": ["xbias."], "source": ["rsp", "rsn"]}

GM_SAVED = ("v(inp) v(inn) v(vgp) v(vgn) v(tp) v(tn) i(vprobe_p) i(vprobe_n)")


def tone_lines(sources, frequencies=("1.0meg", "1.2meg")):
    """alter lines that put amplitude1 and amplitude2 on (p, n) source pairs."""
    lines = ["let half1 = amplitude1", "let half2 = amplitude2",
             "let minus1 = -half1", "let minus2 = -half2"]
    for (positive, negative), index, frequency in zip(sources, (1, 2), frequencies):
        lines += [f"alter @{positive}[sin] = [ 0 $&half{index} {frequency} ]",
                  f"alter @{negative}[sin] = [ 0 $&minus{index} {frequency} ]"]
    return lines


def gm_bench(corner, elements, parts=PARTS):
    body = supplies() + [
        "vcm   cm   0  {0.5*vdd}",
        "vp1   sp   mp dc 0 ac 0.5     sin(0 0 1.0meg)",
        "vp2   mp   mq dc 0            sin(0 0 1.2meg)",
        "vp3   mq   cm dc 0            sin(0 0 20meg)",
        "vn1   sn   mn dc 0 ac 0.5 180 sin(0 0 1.0meg)",
        "vn2   mn   mr dc 0            sin(0 0 1.2meg)",
        "vn3   mr   cm dc 0            sin(0 0 20meg)",
        "rsp   sp   inp 50",
        "rsn   sn   inn 50",
        top_instance("xbias"),
        top_instance("xgm", {"vgp": "gop", "vgn": "gon"}),
        "vprobe_p gop vgp 0",
        "vprobe_n gon vgn 0",
        "iinj  vgn  vgp dc 0 ac 0",
        top_instance("xtia"),
        *wire_loads({"tp", "tn", "ibp1", "ibn1", "ibp2", "ibn2", "vocm", "vicm", "settle"})]

    control = KEEP_OP + [
        AC_SWEEP, f"write gm_drive.raw {GM_SAVED}",
        "alter @vp1[acmag] = 0", "alter @vn1[acmag] = 0", "alter @iinj[acmag] = 0.5",
        AC_SWEEP, f"write gm_inject.raw {GM_SAVED}",
        "alter @iinj[acmag] = 0", "alter @vp1[acmag] = 0.5", "alter @vn1[acmag] = 0.5"]
    if "noise" in parts:
        control += ["noise v(tp,tn) vp1 lin 1 1meg 1meg 1", "write gm_noise.raw all"]
    levels = GM_LEVELS if "noise" in parts else {"inband": GM_LEVELS["inband"]}
    pairs = [("vp1", "vn1"), ("vp2", "vn2")]
    for name, level in levels.items():
        control += tone_sizing("(v(tp) - v(tn)) / (v(sp) - v(sn))", level)
        control += tone_lines(pairs) + [TRAN, f"write gm_{name}.raw {GM_SAVED}"]
    if "blocker" in parts:
        control += tone_sizing("(v(tp) - v(tn)) / (v(sp) - v(sn))", 1)
        control += tone_lines(pairs) + [
            f"alter @vp3[sin] = [ 0 {BLOCKER_PEAK / 2} {BLOCKER_F:g} ]",
            f"alter @vn3[sin] = [ 0 {-BLOCKER_PEAK / 2} {BLOCKER_F:g} ]",
            BLOCKER_TRAN, f"write gm_blocker.raw {GM_SAVED}",
            f"alter @vp3[sin] = [ 0 0 {BLOCKER_F:g} ]", f"alter @vn3[sin] = [ 0 0 {BLOCKER_F:g} ]"]

    # The step is held at 0.25 ns, as in the oob bench, so that a varying
    # step leaves no numerical product beside the real one.
    oob = [f"let half = {OOB_TONE / 2}", "let minus = -half",
                f"alter @vp1[sin] = [ 0 $&half {OOB_F1:g} ]",
                f"alter @vp2[sin] = [ 0 $&half {OOB_F2:g} ]",
                f"alter @vn1[sin] = [ 0 $&minus {OOB_F1:g} ]",
                f"alter @vn2[sin] = [ 0 $&minus {OOB_F2:g} ]",
                "tran 0.25n 2u 0 0.25n", f"write gm_oob.raw {GM_SAVED}"]
    outputs = ["gm_drive.raw", "gm_inject.raw"] + [f"gm_{name}.raw" for name in levels]
    if "blocker" in parts:
        outputs.append("gm_blocker.raw")
    if "oob" in parts:
        control += oob
        outputs.append("gm_oob.raw")
    if "noise" in parts:
        outputs.append("gm_noise.raw")
    raws = run_deck(corner.folder / "gm", deck_text("Gm cell bench", corner, body, control,
                                                    [TIMER_HINT]), outputs)

    # small signal: Gm output admittance from the injected run, then Gm
    inject = plot_of(raws, "gm_inject.raw")
    drive = plot_of(raws, "gm_drive.raw")
    frequency = np.asarray(inject.scale)
    gm_current = vector(inject, "i(vprobe_p),i(vprobe_n)")
    ground = vector(inject, "v(vgp),v(vgn)")
    output = fit_admittance(frequency, -gm_current / ground)
    index = int(np.argmin(np.abs(frequency - 1e6)))
    current = vector(drive, "i(vprobe_p),i(vprobe_n)") + output.at(frequency) * vector(drive, "v(vgp),v(vgn)")
    gm = complex((current / vector(drive, "v(inp),v(inn)"))[index])

    cubic = {name: gm_cubic(plot_of(raws, f"gm_{name}.raw", "tran"), gm, output, level)
             for name, level in levels.items()}
    amplifier = fit_amplifier(frequency, -vector(inject, "v(tp),v(tn)") / ground)
    loaded = tia_from_inject(inject, elements, "narrow", 1.0)
    blocker = stage = None
    if "blocker" in parts:
        plain, blocked = plot_of(raws, "gm_inband.raw", "tran"), plot_of(raws, "gm_blocker.raw", "tran")
        blocker = gm_blocker(plain, blocked, gm, output)
        own = Admittance(g=loaded.g - output.g, c=loaded.c - output.c)
        stage = tia_blocker(plain, blocked, elements, amplifier, own)
    if "oob" in parts:
        cubic["oob"] = gm_cubic(plot_of(raws, "gm_oob.raw", "tran"), gm, output, 1.0,
                                OOB_F1, OOB_F2, OOB_WINDOW)
    level = gm_noise_level(corner, gm, abs(at(inject, "v(tp),v(tn)", 1e6))) if "level" in parts else {}
    if "noise" not in parts:
        return GmCell(gm=gm, output=output, cubic=cubic, noise={}, ota_noise=math.nan,
                      blocker=blocker, tia_blocker=stage, noise_level=level)

    # noise: currents at the virtual grounds through the injected transfer,
    # the TIA amplifier as its own input density
    densities = noise_groups(plot_of(raws, "gm_noise.raw", "noise"), GM_NOISE)
    transimpedance = abs(at(inject, "v(tp),v(tn)", 1e6))
    noise = {group: value / transimpedance for group, value in densities.items()
             if group not in ("tia_ota", "source")}
    error_gain = tia_error_gain(elements, "narrow", amplifier, loaded, np.array([1e6]))[0]
    ota_noise = densities["tia_ota"] / abs(error_gain)
    return GmCell(gm=gm, output=output, cubic=cubic, noise=noise, ota_noise=ota_noise,
                  blocker=blocker, tia_blocker=stage, noise_level=level)


def gm_cubic(plot, gm, output, level=1.0, f1=F1, f2=F2, window=WINDOW):
    """Cubic of the Gm cell from a two-tone record of its pins and output current.

    The current that the linear Gm and the virtual grounds' own swing
    explain is taken off at each product, and the rest is the cubic's.
    """
    low, high = products(f1, f2)
    frequencies = [f1, f2, low, high]
    source = phasors(plot, "v(inp),v(inn)", frequencies, window, [f1, f2])
    virtual = phasors(plot, "v(vgp),v(vgn)", frequencies, window, [f1, f2])
    current = phasors(plot, "i(vprobe_p),i(vprobe_n)", frequencies, window, [f1, f2])
    excess = current - (gm * source - output.at(np.array(frequencies)) * virtual)
    return cubic_from(excess[2], excess[3], source[0], source[1], level)


def gm_blocker(plain, blocked, gm, output):
    """The Gm cell's tone change and cubic with the blocker, against the plain record."""
    frequencies = [F1, F2]
    tones = (F1, F2, BLOCKER_F)

    def transconductance(plot):
        source = phasors(plot, "v(inp),v(inn)", frequencies, WINDOW, tones)
        virtual = phasors(plot, "v(vgp),v(vgn)", frequencies, WINDOW, tones)
        current = phasors(plot, "i(vprobe_p),i(vprobe_n)", frequencies, WINDOW, tones)
        return (current + output.at(np.array(frequencies)) * virtual) / source

    change = np.mean(transconductance(blocked) / transconductance(plain)) - 1
    (level,) = np.abs(phasors(blocked, "v(inp),v(inn)", [BLOCKER_F], WINDOW, tones))
    return Blocker(level=float(level), change=complex(change),
                   cubic=gm_cubic(blocked, gm, output))


# The Gm cell is AC-coupled, so a DC input cannot move its operating point.
# The level run places the cell's devices one by one and moves each side's
# gate bias by a DC source instead, the p side up and the n side down by
# half the differential peak of the full-scale tones, which is where the
# tones' peak puts the inverters. Only the Gm cell's own devices are kept
# from that run, because a static output puts the TIA's class-AB stage where
# no 1 MHz swing does: its quasi-floating gates hold their bias at DC.
LEVEL_SHARES = {"idle": 0.0, "half": 0.5, "peak": 1.0}


def gm_placed(sides):
    """The Gm cell's devices at the top level, each side's gate bias on its own nets."""
    path = CELLS / "gm_cell.spice"
    top = top_instance("xgm").split()
    ports = dict(zip(subckt_ports(path, "gm_cell"), top[1:]))
    lines = []
    for name, words in instances(path, "gm_cell").items():
        nodes = words[1:1 + node_count(words)]
        rename = {node: ports.get(node, f"gm_{node}") for node in nodes}
        for side, gates in sides.items():
            if any(node in gates for node in nodes):
                rename.update({"vbn": f"vbn_{side}", "vbp": f"vbp_{side}"})
        lines.append(place(words, rename))
    return lines


def gm_noise_level(corner, gm, transimpedance):
    """Input-referred noise of the Gm cell's devices with its gates held at the tones' peak.

    The gain at each point refers the noise, so the TIA's share of it cancels.
    """
    sides = {"p": ("gate_np", "gate_pp"), "n": ("gate_nn", "gate_pn")}
    peak = 2 * TONE_PEAK / (abs(gm) * transimpedance)
    body = supplies() + [
        "vcm   cm   0  {0.5*vdd}",
        "vp1   sp   cm dc 0 ac 0.5",
        "vn1   sn   cm dc 0 ac 0.5 180",
        "rsp   sp   inp 50",
        "rsn   sn   inn 50",
        top_instance("xbias"),
        *gm_placed(sides),
        "vshift_np vbn_p vbn dc 0", "vshift_pp vbp_p vbp dc 0",
        "vshift_nn vbn_n vbn dc 0", "vshift_pn vbp_n vbp dc 0",
        top_instance("xtia"),
        *wire_loads({"tp", "tn", "ibp1", "ibn1", "ibp2", "ibn2", "vocm", "vicm", "settle"})]
    control = KEEP_OP[:]
    outputs = []
    for name, share in LEVEL_SHARES.items():
        shift = share * peak / 2
        control += [f"alter vshift_np dc = {shift:.6g}", f"alter vshift_pp dc = {shift:.6g}",
                    f"alter vshift_nn dc = {-shift:.6g}", f"alter vshift_pn dc = {-shift:.6g}",
                    "ac lin 1 1meg 1meg", f"write level_{name}_ac.raw v(tp) v(tn) v(inp) v(inn)",
                    "noise v(tp,tn) vp1 lin 1 1meg 1meg 1", f"write level_{name}_noise.raw all"]
        outputs += [f"level_{name}_ac.raw", f"level_{name}_noise.raw"]
    raws = run_deck(corner.folder / "gm_level", deck_text("Gm noise against level bench", corner,
                                                          body, control, [TIMER_HINT]), outputs)
    devices = [line.split()[0] + "." for line in gm_placed(sides)]
    found = {}
    for name in LEVEL_SHARES:
        plot = plot_of(raws, f"level_{name}_ac.raw")
        gain = abs(at(plot, "v(tp),v(tn)", 1e6) / at(plot, "v(inp),v(inn)", 1e6))
        groups = noise_groups(plot_of(raws, f"level_{name}_noise.raw", "noise"),
                              {"gm": devices, "source": ["rsp", "rsn"]})
        found[name] = groups["gm"] / gain
    found["peak_shift"] = peak / 2
    return found


def tia_from_inject(plot, elements, mode, injected):
    """Admittance of the virtual grounds, from KCL with the injected current."""
    frequency = np.asarray(plot.scale)
    ground = vector(plot, "v(vgp),v(vgn)")
    out = vector(plot, "v(tp),v(tn)")
    feedback = feedback_admittance(elements, mode, frequency)
    admittance = (injected + (out - ground) * feedback) / ground
    return fit_admittance(frequency, admittance)


# ==================================================================
# TIA in its loading, driven by current
# ==================================================================

TIA_SAVED = "v(vgp) v(vgn) v(tp) v(tn) v(outp) v(outn)"


def run_stage(corner, stage, title, body, control, extra):
    """A stage bench's deck, with its ac and two-tone records in both modes and the extra ones."""
    outputs = [f"{stage}_{mode}_{kind}.raw" for mode in MODES for kind in ("ac", "tones")] + extra
    return run_deck(corner.folder / stage, deck_text(title, corner, body, control, [TIMER_HINT]), outputs)


def tia_bench(corner, elements, parts=PARTS):
    body = supplies() + [
        top_instance("xbias"),
        "iinj   vgn  vgp dc 0 ac 0.5",
        "itone1 vgn  vgp dc 0 sin(0 0 1.0meg)",
        "itone2 vgn  vgp dc 0 sin(0 0 1.2meg)",
        *CLIP_SOURCE,
        "bclip  vgn  vgp i = v(envelope) * sin(2 * pi * 1e6 * time)",
        top_instance("xtia"),
        top_instance("xbiquad"),
        *wire_loads({"tp", "tn", "ibp1", "ibn1", "ibp2", "ibn2", "vocm", "vicm", "settle"}),
        "cadcp outp 0 2p",
        "cadcn outn 0 2p"]
    control = KEEP_OP[:]
    for mode in MODES:
        control += mode_lines(mode) + [
            "alter @iinj[acmag] = 0.5",
            AC_SWEEP, f"write tia_{mode}_ac.raw {TIA_SAVED}",
            *tone_sizing("v(tp) - v(tn)", 1),
            "alter @iinj[acmag] = 0",
            "alter @itone1[sin] = [ 0 $&amplitude1 1.0meg ]",
            "alter @itone2[sin] = [ 0 $&amplitude2 1.2meg ]",
            TRAN, f"write tia_{mode}_tones.raw {TIA_SAVED}",
            "alter @itone1[sin] = [ 0 0 1.0meg ]",
            "alter @itone2[sin] = [ 0 0 1.2meg ]"]
        if mode == "narrow" and "range" in parts:
            control += ["alter @iinj[acmag] = 0.5",
                        *clip_lines("v(tp) - v(tn)", f"{CLIP_TOP / 2} / h[0]",
                                    f"tia_clip.raw {TIA_SAVED} v(envelope)"),
                        "alter @iinj[acmag] = 0"]
    raws = run_stage(corner, "tia", "TIA bench", body, control, ["tia_clip.raw"] if "range" in parts else [])
    amplifier, nodes, cubic = {}, {}, {}
    low, high = products()
    for mode in MODES:
        plot = plot_of(raws, f"tia_{mode}_ac.raw")
        frequency = np.asarray(plot.scale)
        gain = -vector(plot, "v(tp),v(tn)") / vector(plot, "v(vgp),v(vgn)")
        amplifier[mode] = fit_amplifier(frequency, gain)
        nodes[mode] = tia_from_inject(plot, elements, mode, 1.0)
        tones = plot_of(raws, f"tia_{mode}_tones.raw", "tran")
        out = phasors(tones, "v(tp),v(tn)", [F1, F2, low, high])
        error_gain = tia_error_gain(elements, mode, amplifier[mode], nodes[mode], np.array([low, high]))
        cubic[mode] = cubic_from(out[2] / error_gain[0], out[3] / error_gain[1], out[0], out[1])
    stage = Stage(amplifier=amplifier, nodes=nodes, cubic=cubic)
    if "range" in parts:
        stage.output_range = output_range(plot_of(raws, "tia_clip.raw", "tran"), "v(tp),v(tn)")
    return stage


def tia_blocker(plain, blocked, elements, amplifier, node):
    """The TIA's tone change and cubic with the blocker, from the Gm bench's records.

    The probed Gm current already holds what the Gm cell's output admittance
    takes, so node is the TIA's own. The error at the amplifier's input is
    what the TIA's output holds beyond its transimpedance times that current.
    """
    low, high = products()
    frequencies = np.array([F1, F2, low, high])
    tones = (F1, F2, BLOCKER_F)
    transimpedance, error_gain = tia_terms(elements, "narrow", amplifier, node, frequencies)

    def tones_over_linear(plot):
        out = phasors(plot, "v(tp),v(tn)", [F1, F2], WINDOW, tones)
        current = phasors(plot, "i(vprobe_p),i(vprobe_n)", [F1, F2], WINDOW, tones)
        return out / (transimpedance[:2] * current)

    change = np.mean(tones_over_linear(blocked) / tones_over_linear(plain)) - 1
    out = phasors(blocked, "v(tp),v(tn)", [*frequencies, BLOCKER_F], WINDOW, tones)
    current = phasors(blocked, "i(vprobe_p),i(vprobe_n)", frequencies, WINDOW, tones)
    error = (out[:4] - transimpedance * current) / error_gain
    cubic = cubic_from(error[2], error[3], out[0], out[1])
    return Blocker(level=float(abs(out[4])), change=complex(change), cubic=cubic)


# ==================================================================
# Biquad driven by voltage
# ==================================================================

BIQUAD_SAVED = ("v(tp) v(tn) v(xbiquad.xp) v(xbiquad.xn) v(xbiquad.vgp) v(xbiquad.vgn)"
                " v(outp) v(outn)")

BIQUAD_NOISE = {"biquad_resistors": ["xbiquad.xr"], "biquad_sinks": ["xbiquad.xsink"],
                "biquad_ota": ["xbiquad.xota."], "biquad_banks": ["xbiquad.xc"],
                "bias": ["xbias."]}


def biquad_bench(corner, elements, parts=PARTS):
    body = supplies() + [
        top_instance("xbias", {"vgp": "vicm", "vgn": "vicm"}),
        "emid   mid    0   vocm 0 1",
        "vtone1 drive  d1  dc 0 ac 1 sin(0 0 1.0meg)",
        "vtone2 d1     d2  dc 0 sin(0 0 1.2meg)",
        *CLIP_SOURCE,
        "bclip  d2     0   v = v(envelope) * sin(2 * pi * 1e6 * time)",
        "edp    tp     mid drive 0  0.5",
        "edn    tn     mid drive 0 -0.5",
        top_instance("xbiquad"),
        *wire_loads({"tp", "tn", "ibp2", "ibn2", "vocm", "vicm", "settle"}),
        "cadcp outp 0 2p",
        "cadcn outn 0 2p"]
    control = KEEP_OP[:]
    for mode in MODES:
        control += mode_lines(mode) + [
            AC_SWEEP, f"write biquad_{mode}_ac.raw {BIQUAD_SAVED}"]
        if mode == "narrow" and "noise" in parts:
            control += ["noise v(outp,outn) vtone1 lin 1 1meg 1meg 1",
                        "write biquad_noise.raw all"]
        control += [
            *tone_sizing("(v(outp) - v(outn)) / (v(tp) - v(tn))", 1),
            "let peak1 = 2 * amplitude1", "let peak2 = 2 * amplitude2",
            "alter @vtone1[sin] = [ 0 $&peak1 1.0meg ]",
            "alter @vtone2[sin] = [ 0 $&peak2 1.2meg ]",
            TRAN, f"write biquad_{mode}_tones.raw {BIQUAD_SAVED}",
            "alter @vtone1[sin] = [ 0 0 1.0meg ]",
            "alter @vtone2[sin] = [ 0 0 1.2meg ]"]
        if mode == "narrow" and "range" in parts:
            control += clip_lines("(v(outp) - v(outn)) / (v(tp) - v(tn))", f"{CLIP_TOP} / h[0]",
                                  f"biquad_clip.raw {BIQUAD_SAVED} v(envelope)")
    extra = [f"biquad_{name}.raw" for name, part in (("noise", "noise"), ("clip", "range")) if part in parts]
    raws = run_stage(corner, "biquad", "biquad bench", body, control, extra)
    amplifier, nodes, cubic = {}, {}, {}
    low, high = products()
    for mode in MODES:
        plot = plot_of(raws, f"biquad_{mode}_ac.raw")
        frequency = np.asarray(plot.scale)
        ground = vector(plot, "v(xbiquad.vgp),v(xbiquad.vgn)")
        out = vector(plot, "v(outp),v(outn)")
        amplifier[mode] = fit_amplifier(frequency, -out / ground)
        node_x, node_g = biquad_admittances(
            elements, mode, frequency,
            source=-vector(plot, "v(tp),v(tn)"), x=vector(plot, "v(xbiquad.xp),v(xbiquad.xn)"),
            ground=ground, out=out)
        nodes[mode] = {"x": fit_admittance(frequency, node_x), "g": fit_admittance(frequency, node_g)}
        tones = plot_of(raws, f"biquad_{mode}_tones.raw", "tran")
        out = phasors(tones, "v(outp),v(outn)", [F1, F2, low, high])
        error_gain = biquad_error_gain(elements, mode, amplifier[mode], nodes[mode],
                                       np.array([low, high]))
        cubic[mode] = cubic_from(out[2] / error_gain[0], out[3] / error_gain[1], out[0], out[1])
    stage = Stage(amplifier=amplifier, nodes=nodes, cubic=cubic)
    if "noise" in parts:
        stage.noise = noise_groups(plot_of(raws, "biquad_noise.raw", "noise"), BIQUAD_NOISE)
    if "range" in parts:
        stage.output_range = output_range(plot_of(raws, "biquad_clip.raw", "tran"),
                                          "v(outp),v(outn)")
    return stage


# ==================================================================
# Every block at one corner
# ==================================================================

def measure(corner, parts=PARTS):
    """Every block bench at the corner, with the runs that parts names beside the in-band tones."""
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise BenchError(f"no block bench part {', '.join(sorted(unknown))}")
    elements = elements_bench(corner)
    gm = gm_bench(corner, elements, parts)
    tia = tia_bench(corner, elements, parts)

    # The TIA's blocker response is taken where the real Gm cell drives it.
    # Driven by an ideal current in its own bench, it gave products 3.7 times
    # those of the chain's TIA at slow_cold.
    tia.blocker = gm.tia_blocker
    biquad = biquad_bench(corner, elements, parts)
    return Blocks(corner=corner.name, elements=elements, gm=gm, tia=tia, biquad=biquad)
