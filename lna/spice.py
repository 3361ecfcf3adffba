import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
LIMITS = ROOT / "signoff" / "lna.limits.toml"

FIGURE = re.compile(
    r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$"
)

# ngspice goes on after most of these and still exits 0
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|is not a valid|could not find|unknown subckt|singular matrix"
    r"|timestep too small|no such vector|simulation\(s\) aborted",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner="tt", temp=None, vdd=None, seed=1, mismatch=False):
    """Model header in the order that signoff writes it, so own runs see the same models."""
    spec = corners()[corner]
    res = {"high": "high", "low": "low"}.get(spec.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(spec.get("cap"), "nom")
    rescap = "res_typical__cap_typical" if res == cap == "nom" else f"res_{res}__cap_{cap}"
    process = spec["process"]
    switch = 1 if mismatch else 0
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    includes = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines += [f".include {COMBINED / name}" for name in includes]
    lines += [
        f".option seed={seed}",
        f".temp {spec['temp'] if temp is None else temp}",
        f".param vdd={spec['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def cells(names=("lna_core", "lna_bias", "lna_dac", "lna_bank")):
    return "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in names)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(deck, folder, name="run", init=()):
    """Run one deck in batch mode in its own folder and return the figures it printed.

    init adds lines to the folder's .spiceinit, such as an osdi load, which must come before the netlist is read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # hsa picks the kit's model bins by finger width, as the sign-off runs do
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in ["set ngbehavior=hsa", "set num_threads=1", *init]))
    result = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        capture_output=True,
        text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path}: {(errors or log.splitlines()[-3:])}")
    return figures(log)


# netlist walk

def subcircuits(text):
    """Instance lines of every .subckt in text, keyed by lower-case name, with its ports."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found[words[1]] = {"ports": ports, "instances": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            params = [index for index, word in enumerate(words) if "=" in word]
            end = params[0] if params else len(words)
            current["instances"].append((words[0], words[1:end - 1], words[end - 1]))
    return found


def devices_on(text, top, net, terminal, prefix):
    """Paths of the kit devices below subckt top whose node number terminal is on net."""
    library = subcircuits(text)
    if top.lower() not in library:
        raise SimulationError(f"netlist walk: no subckt {top}")
    found = []

    def walk(name, local, path):
        for instance, nodes, model in library[name]["instances"]:
            if model in library:
                ports = library[model]["ports"]
                if len(ports) != len(nodes):
                    raise SimulationError(f"netlist walk: {path}.{instance} has {len(nodes)} nodes for "
                                          f"{len(ports)} ports of {model}")
                inner = {port for port, node in zip(ports, nodes) if node in local}
                if inner:
                    walk(model, inner, f"{path}.{instance}")
            elif terminal < len(nodes) and nodes[terminal] in local:
                found.append((f"{path}.{instance}", model))

    walk(top.lower(), {net.lower()}, prefix)
    return found
