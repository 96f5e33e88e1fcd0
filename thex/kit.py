"""Kit loading: paths, corner sections and the model card of npn13G2."""

import ast
import math
import os
import re
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
HBT_LIBRARY = "cornerHBT.lib"
HBT_MODELS = "sg13g2_hbt_mod.lib"
ZERO_CELSIUS = 273.15


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; THEX runs on {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise KitError(f"no {kit} kit with an ngspice set-up under {pdk_root}")
    return root


def models_dir(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice" / "models"


def spice_env(kit=KIT):
    root = kit_root(kit)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(root.parent)
    env["PDK"] = kit
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_run_folder(folder, kit=KIT, extra_files=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    for path in extra_files:
        shutil.copy(path, folder / Path(path).name)
    return folder


def _library_sections(path):
    sections = {}
    name = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            name = words[1]
            sections[name] = []
        elif keyword == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line)
    return sections


def hbt_sections(kit=KIT):
    return list(_library_sections(models_dir(kit) / HBT_LIBRARY))


def check_section(section, kit=KIT):
    sections = hbt_sections(kit)
    if section not in sections:
        raise KitError(f"corner {section!r} is not a section of {HBT_LIBRARY} (sections: {', '.join(sections)})")
    return section


def corner_factors(section, kit=KIT):
    check_section(section, kit)
    lines = _library_sections(models_dir(kit) / HBT_LIBRARY)[section]
    factors = {}
    for line in lines:
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", line, re.IGNORECASE)
        if match:
            factors[match.group(1).lower()] = float(match.group(2))
    return factors


def _model_block(device, kit=KIT):
    text = (models_dir(kit) / HBT_MODELS).read_text(errors="replace")
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        if re.match(rf"\s*\.subckt\s+{re.escape(device)}\s", line, re.IGNORECASE):
            start = index
            break
    if start is None:
        raise KitError(f"no subcircuit {device} in {HBT_MODELS}")
    block = []
    for line in lines[start + 1:]:
        if re.match(r"\s*\.ends", line, re.IGNORECASE):
            break
        block.append(line)
    return block


_ALLOWED = {ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
            ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd}


def _evaluate(expression, names):
    tree = ast.parse(expression.strip().strip("'\""), mode="eval")
    for node in ast.walk(tree):
        if type(node) not in _ALLOWED:
            raise KitError(f"unexpected expression in the model card: {expression}")
    return eval(compile(tree, "<card>", "eval"), {"__builtins__": {}}, names)


def model_card(section="hbt_typ", device="npn13G2", nx=1, temp_c=27.0, kit=KIT):
    """Parameters of the device's VBIC model card, evaluated for a corner section."""
    names = dict(corner_factors(section, kit))
    block = _model_block(device, kit)
    in_params = False
    for line in block:
        stripped = line.strip()
        if stripped.lower().startswith(".param"):
            in_params = True
            stripped = stripped[len(".param"):]
        elif in_params and stripped.startswith("+"):
            stripped = stripped[1:]
        else:
            in_params = False
            continue
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", stripped):
            try:
                names[key.lower()] = float(_evaluate(value.lower(), names))
            except (SyntaxError, NameError):
                pass
    names.update({"nx": float(nx), "temper": float(temp_c)})
    card = {}
    in_model = False
    for line in block:
        stripped = line.strip()
        if stripped.lower().startswith(".model"):
            in_model = True
            continue
        if not in_model:
            continue
        match = re.match(r"\+\s*(\w+)\s*=\s*(.+?)\s*$", stripped)
        if not match:
            if stripped and not stripped.startswith("*"):
                in_model = False
            continue
        key, value = match.group(1).lower(), match.group(2)
        try:
            card[key] = float(_evaluate(value.lower(), names))
        except (SyntaxError, NameError, ZeroDivisionError) as error:
            raise KitError(f"cannot read {key} = {value} from the model card: {error}") from error
    if "re" not in card:
        raise KitError(f"the model card of {device} has no re")
    return card


def card_resistances(section="hbt_typ", temp_c=27.0, device="npn13G2", nx=1, kit=KIT):
    """re, rcx, rci, rbx and rbi of the card at a temperature, by VBIC's (T/Tnom)**X law."""
    card = model_card(section, device, nx, temp_c, kit)
    ratio = (temp_c + ZERO_CELSIUS) / (card.get("tnom", 27.0) + ZERO_CELSIUS)
    laws = {"re": "xre", "rcx": "xrc", "rci": "xrc", "rbx": "xrb", "rbi": "xrb"}
    return {name: card[name] * ratio ** card.get(law, 0.0) for name, law in laws.items()}


def thermal_voltage(temp_c):
    boltzmann, charge = 1.380649e-23, 1.602176634e-19
    return boltzmann * (temp_c + ZERO_CELSIUS) / charge



# junctions and parasitics of the card

BOLTZMANN_OVER_CHARGE = 1.380662e-23 / 1.602189e-19
JUNCTIONS = {
    "be": {"potential": "pe", "grading": "me", "energy": "eaie", "capacitance": ("cje",), "overlap": "cbeo"},
    "bc": {"potential": "pc", "grading": "mc", "energy": "eaic", "capacitance": ("cjc", "cjep"), "overlap": "cbco"},
    "sub": {"potential": "ps", "grading": "ms", "energy": "eais", "capacitance": ("cjcp",), "overlap": None},
}


def junction_potential(potential, energy, temp_c, tnom_c=27.0):
    """A junction potential at a temperature, by the VBIC law as ngspice 45 applies it."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + ZERO_CELSIUS)
    ratio = (temp_c + ZERO_CELSIUS) / (tnom_c + ZERO_CELSIUS)
    half = 0.5 * potential * ratio / thermal
    at_nominal = 2 * (thermal / ratio) * math.log(math.exp(half) - math.exp(-half))
    shifted = at_nominal * ratio - 3 * thermal * math.log(ratio) - energy * (ratio - 1)
    return shifted + 2 * thermal * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-shifted / thermal))))


def _subckt_element(device, name, nx, kit=KIT):
    """Value of a plain R or C line of the device's subcircuit (Rsub, Csub)."""
    for line in _model_block(device, kit):
        match = re.match(rf"\s*{name}\s+\S+\s+\S+\s+[RC]\s*=\s*(.+?)\s*$", line, re.IGNORECASE)
        if match:
            return float(_evaluate(match.group(1).lower(), {"nx": float(nx)}))
    raise KitError(f"no line {name} in the subcircuit {device}")


def card_parasitics(section="hbt_typ", temp_c=27.0, device="npn13G2", nx=1, kit=KIT):
    """The card's overlaps, junctions and substrate network at a corner and temperature.

    Junction capacitances scale with (p/p(T))**m; the overlaps carry no temperature or corner factor.
    """
    card = model_card(section, device, nx, temp_c, kit)
    tnom = card.get("tnom", 27.0)
    ratio = (temp_c + ZERO_CELSIUS) / (tnom + ZERO_CELSIUS)
    result = {}
    for name, keys in JUNCTIONS.items():
        potential = card[keys["potential"]]
        hot = junction_potential(potential, card[keys["energy"]], temp_c, tnom)
        grading = card[keys["grading"]]
        result[name] = {
            "overlap": card[keys["overlap"]] if keys["overlap"] else 0.0,
            "junction": sum(card[key] for key in keys["capacitance"]) * (potential / hot) ** grading,
            "potential": hot,
            "grading": grading,
            "limit": card["fc"] * hot,
        }
    series = card["rbp"] * ratio ** card.get("xrbp", 0.0) + card["rs"] * ratio ** card.get("xrs", 0.0)
    result["network"] = {"series": series, "rsub": _subckt_element(device, "Rsub", nx, kit),
                         "csub": _subckt_element(device, "Csub", nx, kit)}
    return result
