import json
import math
from pathlib import Path

import numpy as np

from mearung import MearungError
from mearung.netlist import render
from mearung.ngspice import Run, read_table, run

# MISMATCH RUN
CORNER = "tt"
COUNT = 200
SEED = 20240
MOS_SIZES_UM = ((2.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 4.0))   # (W, L)
RESISTOR_LENGTHS_UM = (2.0, 4.0, 8.0, 16.0, 64.0)     # the longest as long as the drawn loads
VDS_V = 0.9
VRES_V = 0.1
VGS_START_V = 0.3
VGS_STOP_V = 1.8
VGS_STEP_V = 0.005

# RESISTOR LAW
# One strip of the kit's resistor is a body, whose mismatch follows the area law, in series with
# its heads, whose mismatch does not shrink with length. The fit keeps the two apart.
RESISTOR_LAW = ("sigma_R^2 = (A_R * R_body)^2 / (W * L) + B_R^2: pair sigma of one strip in ohm, A_R the body's "
                "area coefficient in % um, B_R the fixed part of the heads in ohm, R_body = per_um_ohm * L and "
                "R = head_ohm + R_body at the mismatch corner")
RESISTOR_KEYS = ("a_r_pct_um", "b_r_ohm", "head_ohm", "per_um_ohm")
HEAD_SHARE_MAX = 0.5        # of a load's mismatch variance; B_R rests on the short strips and is the less sure part
STRIPS_MAX = 64

# BIAS FOR EXTRACTION
CURRENT_PER_SQUARE_A = {"nmos": 1.5e-6, "pmos": 0.5e-6}   # about 15 and 13 /V of gm/ID at tt
VGS_STRONG_V = {"nmos": 1.0, "pmos": 1.5}                 # about 4 /V of gm/ID at tt


def fit_coefficient(areas_um2, sigmas):
    """Least-squares fit of sigma = A / sqrt(W L), on relative error so each size counts alike."""
    areas = np.asarray(areas_um2, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.shape != sigmas.shape or areas.ndim != 1 or len(areas) < 2:
        raise MearungError(f"a Pelgrom fit needs two or more sizes with one sigma each, "
                           f"not {areas.shape} areas and {sigmas.shape} sigmas")
    if np.any(~np.isfinite(areas)) or np.any(areas <= 0) or np.any(~np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise MearungError("a Pelgrom fit needs areas and sigmas above zero")
    slope = 1.0 / np.sqrt(areas) / sigmas
    return float(np.sum(slope) / np.sum(slope ** 2))


def fit_resistor(widths_um, lengths_um, resistances_ohm, sigmas_ohm):
    """Fit the resistor law to the mean resistance and pair sigma, in ohm, of three or more strips.

    The line through the mean resistances splits each strip into heads and body; the law is then
    fitted on relative error, so each size counts alike. Returns A_R in % um, B_R, the heads and
    the body per um of length.
    """
    columns = [np.asarray(values, dtype=float) for values in (widths_um, lengths_um, resistances_ohm, sigmas_ohm)]
    widths, lengths, resistances, sigmas = columns
    if any(column.ndim != 1 or column.shape != lengths.shape for column in columns) or len(lengths) < 3:
        raise MearungError(f"a resistor fit needs three strips or more with one width, length, resistance and "
                           f"sigma each, not {', '.join(str(column.shape) for column in columns)}")
    if any(np.any(~np.isfinite(column)) or np.any(column <= 0) for column in columns):
        raise MearungError("a resistor fit needs widths, lengths, resistances and sigmas above zero")
    if len(np.unique(lengths)) < 2:
        raise MearungError("a resistor fit needs two lengths or more to part the heads from the body")

    per_um, head = np.polyfit(lengths, resistances, 1)
    body = per_um * lengths
    if not per_um > 0 or np.any(body <= 0):
        raise MearungError(f"a resistor fit needs the resistance to rise with length, not {per_um:g} ohm/um")
    area_term = body ** 2 / (widths * lengths)
    rows = np.column_stack([area_term, np.ones_like(area_term)]) / sigmas[:, None] ** 2
    (a_squared, b_squared), *_ = np.linalg.lstsq(rows, np.ones_like(sigmas), rcond=None)

    # Heads that match better than the scatter of the run leave a B_R^2 just below zero; the body
    # alone is then fitted again.
    if b_squared < 0:
        b_squared = 0.0
        a_squared = float(np.sum(area_term / sigmas ** 2) / np.sum(area_term ** 2 / sigmas ** 4))
    if not a_squared > 0:
        raise MearungError(f"a resistor fit gives no body mismatch, A_R^2 = {a_squared:g}")
    return {"a_r_pct_um": math.sqrt(a_squared) * 100, "b_r_ohm": math.sqrt(b_squared), "head_ohm": float(head),
            "per_um_ohm": float(per_um)}


def read_resistor_fit(data, path):
    """The resistor section of Pelgrom fits, checked, with the file named when it is missing or garbled."""
    section = data.get("resistor") if isinstance(data, dict) else None
    if not isinstance(section, dict):
        raise MearungError(f"{path}: Pelgrom fits lack the resistor section")
    missing = [key for key in RESISTOR_KEYS if key not in section]
    if missing:
        raise MearungError(f"{path}: the resistor fit lacks {', '.join(missing)} (rerun python -m "
                           f"mearung.characterise)")
    fit = {key: section[key] for key in RESISTOR_KEYS}
    for key, value in fit.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MearungError(f"{path}: resistor {key} is {value!r}, not a number at or above zero")
    if not fit["a_r_pct_um"] > 0 or not fit["per_um_ohm"] > 0:
        raise MearungError(f"{path}: resistor a_r_pct_um and per_um_ohm must be above zero")
    return {key: float(value) for key, value in fit.items()}


def strip_sigma(fit, w_um, l_um):
    """Pair sigma of one strip in ohm, and its resistance, by the resistor law."""
    body = fit["per_um_ohm"] * l_um
    return math.hypot(fit["a_r_pct_um"] * 1e-2 * body / math.sqrt(w_um * l_um), fit["b_r_ohm"]), fit["head_ohm"] + body


def body_area(fit, sigma, resistance, strips):
    """Body area that holds the relative pair mismatch of a load, drawn as strips in parallel, within sigma.

    Each strip is strips times the load's resistance, so the heads add B_R^2 / (strips^3 * resistance^2)
    to the load's relative variance. Infinite when the heads alone reach sigma.
    """
    heads = fit["b_r_ohm"] ** 2 / (strips ** 3 * resistance ** 2)
    if heads >= sigma ** 2:
        return math.inf
    return (fit["a_r_pct_um"] * 1e-2) ** 2 / (sigma ** 2 - heads)


def load_strips(fit, sigma, resistance, width, length, where):
    """Fewest parallel strips of one load that hold its relative pair mismatch within sigma, and their body area.

    length gives the strip length of a resistance. Raises when the heads alone take more than
    HEAD_SHARE_MAX of the variance at that count.
    """
    if not sigma > 0 or not resistance > 0:
        raise MearungError(f"{where}: a load needs a resistance and an allowed mismatch above zero, not "
                           f"{resistance:g} ohm and {sigma:g}")
    for strips in range(1, STRIPS_MAX + 1):
        area = body_area(fit, sigma, resistance, strips)
        if strips * width * length(strips * resistance) >= area:
            heads = fit["b_r_ohm"] ** 2 / (strips ** 3 * resistance ** 2)
            if heads > HEAD_SHARE_MAX * sigma ** 2:
                raise MearungError(f"{where}: the resistor heads alone give {math.sqrt(heads):.3%} of relative "
                                   f"mismatch to a {resistance / 1e3:.4g} kohm load of {strips} strip"
                                   f"{'s' if strips > 1 else ''}, more than {HEAD_SHARE_MAX:.0%} of the variance "
                                   f"of the {sigma:.3%} allowed; draw longer strips")
            return strips, area
    raise MearungError(f"{where}: no load of up to {STRIPS_MAX} strips holds {resistance / 1e3:.4g} kohm within "
                       f"{sigma:.3%} of relative mismatch")


def pair_coefficient(sigma_single, w_um, l_um):
    return math.sqrt(2.0) * sigma_single * math.sqrt(w_um * l_um)


def _samples(sizes, count, first=1):
    devices = []
    for w, l in sizes:
        for _ in range(count):
            devices.append({"index": first + len(devices), "w": w, "l": l})
    return devices


def mismatch_job(kit, folder, mos_sizes=MOS_SIZES_UM, resistor_lengths=RESISTOR_LENGTHS_UM,
                 count=COUNT, corner=CORNER, seed=SEED, mismatch=True, name="mismatch"):
    nfets = _samples(mos_sizes, count)
    pfets = _samples(mos_sizes, count)
    resistors = _samples([(kit.resistor_width_um, l) for l in resistor_lengths], count)
    deck = render("spice/char_mismatch.sp.j2", nmos=kit.nmos, pmos=kit.pmos, resistor=kit.resistor,
                  corner=corner, header=kit.header(corner, mismatch=mismatch), vds=VDS_V, vres=VRES_V,
                  seed=seed, nfets=nfets, pfets=pfets, resistors=resistors, vgs_start=VGS_START_V,
                  vgs_stop=VGS_STOP_V, vgs_step=VGS_STEP_V, output=f"{name}.txt")
    layout = {"mos_sizes": [list(size) for size in mos_sizes], "resistor_lengths": list(resistor_lengths),
              "count": count, "corner": corner, "seed": seed}
    return Run(name=name, deck=deck, folder=Path(folder) / name, seed=seed), layout


def _check_spread(values, what, path):
    if not np.all(np.isfinite(values)):
        raise MearungError(f"{path}: {what} is not finite for every instance")
    if len(np.unique(np.round(values, 15))) < len(values) or np.std(values) == 0:
        raise MearungError(f"{path}: {what} repeats between instances, so mismatch is not varied per instance")


def _vgs_at(vgs, current, target, path, what):
    """Gate voltage of one instance at a target current, by log interpolation."""
    if not current[0] < target < current[-1] or np.any(np.diff(current) <= 0):
        raise MearungError(f"{path}: {what} does not cross {target:g} A inside the sweep")
    return float(np.interp(math.log(target), np.log(current), vgs))


def extract_mos(vgs, currents, kind, w, l, path):
    """Sigma of VGS at fixed current density and of ID and beta at fixed VGS, for one size."""
    what = f"{kind} W = {w:g} um L = {l:g} um"
    currents = np.abs(currents)
    target = CURRENT_PER_SQUARE_A[kind] * w / l
    shift = np.array([_vgs_at(vgs, curve, target, path, what) for curve in currents])
    _check_spread(shift, f"VGS of {what}", path)

    strong = int(np.argmin(np.abs(vgs - VGS_STRONG_V[kind])))
    if abs(vgs[strong] - VGS_STRONG_V[kind]) > 1e-6:
        raise MearungError(f"{path}: the sweep does not reach {VGS_STRONG_V[kind]:g} V for {what}")
    log_current = np.log(currents[:, strong])
    _check_spread(log_current, f"ID of {what}", path)

    # Slopes of the mean device give the VT and beta sensitivities at both bias points
    mean = np.mean(np.log(currents), axis=0)
    slope = np.gradient(mean, vgs)
    gm_id_moderate = float(np.interp(np.mean(shift), vgs, slope))
    gm_id_strong = float(slope[strong])

    # dVGS = dVT - dbeta / (gm/ID) at the moderate point, dID/ID = dbeta - (gm/ID) dVT at the strong one
    moderate = shift - np.mean(shift)
    strong_relative = log_current - np.mean(log_current)
    beta = (strong_relative + gm_id_strong * moderate) / (1.0 - gm_id_strong / gm_id_moderate)
    return {"w_um": w, "l_um": l, "id_a": target, "vgs_v": float(np.mean(shift)),
            "sigma_vgs_mv": float(np.std(shift, ddof=1) * 1e3),
            "vgs_strong_v": VGS_STRONG_V[kind], "sigma_id_pct": float(np.std(strong_relative, ddof=1) * 100),
            "sigma_beta_pct": float(np.std(beta, ddof=1) * 100),
            "gm_id_moderate": gm_id_moderate, "gm_id_strong": gm_id_strong}


def measure(path, layout, kit):
    """Per-size sigmas of one mismatch run, before any fit."""
    count = layout["count"]
    mos_sizes = [tuple(size) for size in layout["mos_sizes"]]
    lengths = layout["resistor_lengths"]
    columns = 1 + count * (2 * len(mos_sizes) + len(lengths))
    data = np.array(read_table(path, columns))
    vgs = np.abs(data[:, 0])
    if len(vgs) < 3 or np.any(np.diff(vgs) <= 0):
        raise MearungError(f"{path}: gate sweep is not rising")

    sizes = {}
    column = 1
    for kind in ("nmos", "pmos"):
        sizes[kind] = []
        for w, l in mos_sizes:
            sizes[kind].append(extract_mos(vgs, data[:, column:column + count].T, kind, w, l, path))
            column += count

    sizes["resistor"] = []
    for l in lengths:
        resistance = VRES_V / np.abs(data[0, column:column + count])
        column += count
        _check_spread(resistance, f"resistance of L = {l:g} um", path)
        sizes["resistor"].append({"w_um": kit.resistor_width_um, "l_um": l, "r_ohm": float(np.mean(resistance)),
                                  "sigma_r_ohm": float(np.std(resistance, ddof=1)),
                                  "sigma_r_pct": float(np.std(resistance, ddof=1) / np.mean(resistance) * 100)})
    return sizes


def _fit(sizes, key):
    areas = [size["w_um"] * size["l_um"] for size in sizes]
    return fit_coefficient(areas, [math.sqrt(2.0) * size[key] for size in sizes])


def extract(path, layout, kit):
    """Fit A_VT, A_beta and the resistor coefficient to one mismatch run."""
    sizes = measure(path, layout, kit)
    fits = {"kit": kit.name, "corner": layout["corner"], "count": layout["count"], "seed": layout["seed"],
            "vds_v": VDS_V}
    for kind, model in (("nmos", kit.nmos), ("pmos", kit.pmos)):
        fits[kind] = {"model": model, "a_vt_mv_um": _fit(sizes[kind], "sigma_vgs_mv"),
                      "a_beta_pct_um": _fit(sizes[kind], "sigma_beta_pct"),
                      "current_per_square_a": CURRENT_PER_SQUARE_A[kind], "sizes": sizes[kind]}
    strips = sizes["resistor"]
    law = fit_resistor([size["w_um"] for size in strips], [size["l_um"] for size in strips],
                       [size["r_ohm"] for size in strips], [math.sqrt(2.0) * size["sigma_r_ohm"] for size in strips])
    fits["resistor"] = {"model": kit.resistor, "law": RESISTOR_LAW, **law, "sizes": strips}
    return fits


def characterise(kit, folder, work=None):
    job, layout = mismatch_job(kit, work or Path(folder) / "runs")
    run(job)
    fits = extract(Path(job.folder) / f"{job.name}.txt", layout, kit)
    path = Path(folder) / "pelgrom.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fits, indent=2) + "\n")
    return path


def load_fits(path):
    path = Path(path)
    if not path.is_file():
        raise MearungError(f"{path}: Pelgrom fits not found")
    try:
        fits = json.loads(path.read_text())
        coefficients = {"nmos_a_vt_mv_um": fits["nmos"]["a_vt_mv_um"],
                        "nmos_a_beta_pct_um": fits["nmos"]["a_beta_pct_um"],
                        "pmos_a_vt_mv_um": fits["pmos"]["a_vt_mv_um"],
                        "pmos_a_beta_pct_um": fits["pmos"]["a_beta_pct_um"]}
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MearungError(f"{path}: Pelgrom fits are not valid JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise MearungError(f"{path}: Pelgrom fits lack {error}") from None
    for name, value in coefficients.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MearungError(f"{path}: {name} is {value!r}, not a number at or above zero")
    read_resistor_fit(fits, path)
    return fits
