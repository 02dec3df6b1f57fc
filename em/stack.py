"""The kit's metal stack for the EM runs, read from its parasitic technology file."""

import os
import re
from pathlib import Path

ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"

# GDS layer of each conductor and via the EM runs keep
GDS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0),
}

# Substrate from the process specification (section 2.13: 50 ohm cm target). The
# thickness is that of the EM box under the oxide, closed by a conducting back.
SUBSTRATE = {"thickness_um": 150.0, "resistivity_ohm_cm": 50.0, "er": 11.9}


class StackError(Exception):
    pass


def _fields(body):
    return {key: float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", body)}


def parse(text):
    """Conductor and via z ranges (um, from the substrate's top) and conductivities.

    The file lists its layers from the top down. A conductor sits at the bottom of the
    dielectric listed just before it, and may stand above that dielectric's top.
    """
    layers = []
    vias = {}
    for kind, name, body in re.findall(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        fields = _fields(body)
        if kind == "VIA":
            ends = dict(re.findall(r"(FROM|TO)\s*=\s*(\w+)", body))
            if set(ends) != {"FROM", "TO"} or "AREA" not in fields or "RPV" not in fields:
                raise StackError(f"via {name}: FROM, TO, AREA or RPV missing")
            vias[name] = {"from": ends["FROM"], "to": ends["TO"], "area_um2": fields["AREA"], "rpv_ohm": fields["RPV"]}
        else:
            if "THICKNESS" not in fields:
                raise StackError(f"{name}: no THICKNESS")
            layers.append((kind, name, fields))
    if not layers:
        raise StackError("no layers")

    z = 0.0
    dielectrics = []
    conductors = {}
    below = None
    for kind, name, fields in reversed(layers):
        thickness = fields["THICKNESS"]
        if kind == "DIELECTRIC":
            if "ER" not in fields:
                raise StackError(f"dielectric {name}: no ER")
            dielectrics.append({"name": name, "z_um": round(z, 4), "thickness_um": thickness, "er": fields["ER"]})
            z += thickness
            for conductor in below or []:
                conductor["z_um"] = dielectrics[-1]["z_um"]
            below = []
        else:
            if "RPSQ" not in fields:
                raise StackError(f"conductor {name}: no RPSQ")
            entry = {"thickness_um": thickness, "sheet_ohm": fields["RPSQ"]}
            conductors[name] = entry
            if below is None:
                raise StackError(f"conductor {name} has no dielectric below the listing")
            below.append(entry)
    for name, entry in conductors.items():
        if "z_um" not in entry:
            raise StackError(f"conductor {name} has no dielectric above it in the listing")
        entry["sigma_s_per_m"] = 1 / (entry["sheet_ohm"] * entry["thickness_um"] * 1e-6)

    for name, via in vias.items():
        if via["from"] not in conductors or via["to"] not in conductors:
            continue
        bottom = conductors[via["from"]]
        top = conductors[via["to"]]
        via["z_um"] = round(bottom["z_um"] + bottom["thickness_um"], 4)
        via["thickness_um"] = round(top["z_um"] - via["z_um"], 4)
        if via["thickness_um"] <= 0:
            raise StackError(f"via {name} has no height")
        via["sigma_s_per_m"] = via["thickness_um"] * 1e-6 / (via["rpv_ohm"] * via["area_um2"] * 1e-12)
    return {"dielectrics": dielectrics, "conductors": conductors, "vias": vias}


def load(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        path = Path(root) / ITF
    path = Path(path)
    if not path.is_file():
        raise StackError(f"{path}: no such file")
    parsed = parse(path.read_text())
    stack = {"source": ITF, "substrate": dict(SUBSTRATE), "dielectrics": parsed["dielectrics"], "layers": {}}
    for name, (number, datatype) in GDS.items():
        entry = parsed["conductors"].get(name) or parsed["vias"].get(name)
        if entry is None or "z_um" not in entry:
            raise StackError(f"{name} is not in {path}")
        stack["layers"][name] = {"gds": [number, datatype], "kind": "via" if name in parsed["vias"] else "metal",
                                 "z_um": entry["z_um"], "thickness_um": entry["thickness_um"],
                                 "sigma_s_per_m": round(entry["sigma_s_per_m"], 1)}
    return stack


if __name__ == "__main__":
    import json
    print(json.dumps(load(), indent=1))
