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
RESISTOR_LENGTHS_UM = (2.0, 4.0, 8.0, 16.0)
VDS_V = 0.9
VRES_V = 0.1
VGS_START_V = 0.3
VGS_STOP_V = 1.8
VGS_STEP_V = 0.005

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
    fits["resistor"] = {"model": kit.resistor, "a_r_pct_um": _fit(sizes["resistor"], "sigma_r_pct"),
                        "sizes": sizes["resistor"]}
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
                        "pmos_a_beta_pct_um": fits["pmos"]["a_beta_pct_um"],
                        "resistor_a_r_pct_um": fits["resistor"]["a_r_pct_um"]}
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MearungError(f"{path}: Pelgrom fits are not valid JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise MearungError(f"{path}: Pelgrom fits lack {error}") from None
    for name, value in coefficients.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MearungError(f"{path}: {name} is {value!r}, not a number at or above zero")
    return fits
