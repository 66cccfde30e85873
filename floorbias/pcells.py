"""Our device drawing against the kit's SG13_dev PCells, by XOR of the device layers."""

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as db

from floorbias import devices, tech

ROOT = Path(__file__).resolve().parents[1]

LIBRARY = "SG13_dev"
KIT_MACROS = Path("ihp-sg13g2") / "libs.tech" / "klayout"
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "rsil": "rsil"}

MOS_LAYERS = ("Activ", "GatPoly", "ThickGateOx", "pSD", "nSD", "NWell")
RPPD_LAYERS = MOS_LAYERS + ("PolyRes", "SalBlock", "EXTBlock")
RSIL_LAYERS = RPPD_LAYERS + ("RES",)
LAYERS = {"rppd": RPPD_LAYERS, "rsil": RSIL_LAYERS}
MASKED_LAYERS = ("GatPoly", "ThickGateOx", "pSD", "NWell")

MASK = "gate-contact bus: the GatPoly above the active and the oxide, implant and well that enclose it"
NOTES = (
    "aligned: our drawing is moved so that the lower-left corner of its Activ (MOS) or PolyRes (rppd, rsil) "
    "meets that of the PCell, then by the point's offset. moved_nm is the whole move",
    f"mask ({MASK}): on MOS points, our GatPoly, ThickGateOx, pSD and NWell above the lower edge of our "
    "gate bus. mask_um2 is its area on the layer and masked_um2 the XOR inside it, which the verdict leaves "
    "out. Shapes of the PCell that we lack are never masked",
    "not compared: Cont, Metal1, Via1 and Metal2 with their pins and labels, which are our own routing, "
    "and the PCell's TEXT, HeatTrans (51/0), HeatRes (52/0) and Substrate (40/0)",
)

COLUMNS = ("point", "device", "w", "l", "ng", "layer", "xor_um2", "masked_um2", "mask_um2", "moved_nm", "verdict")
VERDICTS = ("same", "differs")
NAME = re.compile(r"^[A-Za-z0-9_.+-]+$")
END = re.compile(r"^# end (\d+) rows$")


class ComparisonError(RuntimeError):
    pass


class ReportError(ValueError):
    pass


def device_layers(device):
    return LAYERS.get(device, MOS_LAYERS)


@dataclass(frozen=True)
class Point:
    name: str
    device: str
    w: float
    l: float
    ng: int = 1
    offset: tuple = (0, 0)

    def __post_init__(self):
        if not NAME.match(self.name):
            raise ValueError(f"name: {self.name!r} is not a point name (letters, digits, _ . + -)")
        if self.device not in PCELLS:
            raise ValueError(f"device: {self.device!r} has no kit PCell; known are {', '.join(PCELLS)}")
        if self.device in tech.RESISTOR_DEVICES and self.ng != 1:
            raise ValueError(f"ng: {self.device} has no fingers, got {self.ng!r}")
        object.__setattr__(self, "offset", tuple(int(value) for value in self.offset))

    @property
    def layers(self):
        return device_layers(self.device)


@dataclass(frozen=True)
class Row:
    point: str
    device: str
    w: float
    l: float
    ng: int
    layer: str
    xor_um2: float
    masked_um2: float
    mask_um2: float
    moved_nm: tuple
    verdict: str


# report

def format_row(row):
    fields = (row.point, row.device, f"{row.w:g}", f"{row.l:g}", str(row.ng), row.layer,
              f"{row.xor_um2:.6f}", f"{row.masked_um2:.6f}", f"{row.mask_um2:.6f}",
              f"{row.moved_nm[0]},{row.moved_nm[1]}", row.verdict)
    return "\t".join(fields)


def write_report(path, rows, header=()):
    path = Path(path)
    lines = [f"# {line}" for line in header]
    lines.append("\t".join(COLUMNS))
    lines += [format_row(row) for row in rows]
    lines.append(f"# end {len(rows)} rows")
    part = path.with_name(path.name + ".part")
    part.write_text("\n".join(lines) + "\n")
    part.replace(path)


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {what} {text!r} is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise ReportError(f"{where}: {what} {text!r} is not a finite area of at least 0")
    return value


def parse_row(fields, where):
    if len(fields) != len(COLUMNS):
        raise ReportError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
    point, device, w, l, ng, layer, xor, masked, mask, moved, verdict = fields
    if not NAME.match(point):
        raise ReportError(f"{where}: {point!r} is not a point name")
    if device not in PCELLS:
        raise ReportError(f"{where}: unknown device {device!r}")
    if layer not in device_layers(device):
        raise ReportError(f"{where}: layer {layer!r} is not compared for {device}")
    if not re.fullmatch(r"[1-9][0-9]*", ng):
        raise ReportError(f"{where}: ng {ng!r} is not a whole number")
    if not re.fullmatch(r"-?[0-9]+,-?[0-9]+", moved):
        raise ReportError(f"{where}: moved_nm {moved!r} is not two whole numbers")
    if verdict not in VERDICTS:
        raise ReportError(f"{where}: verdict {verdict!r} is neither {' nor '.join(VERDICTS)}")
    row = Row(point, device, _number(w, "w", where), _number(l, "l", where), int(ng), layer,
              _number(xor, "xor_um2", where), _number(masked, "masked_um2", where),
              _number(mask, "mask_um2", where), tuple(int(value) for value in moved.split(",")), verdict)
    if (row.xor_um2 > 0) != (verdict == "differs"):
        raise ReportError(f"{where}: verdict {verdict} does not go with an XOR of {xor} um2")
    if row.masked_um2 > row.mask_um2 + 1e-9:
        raise ReportError(f"{where}: {masked} um2 masked is more than the {mask} um2 mask")
    return row


def read_report(path):
    """The rows of a comparison report; a missing, cut short or garbled report raises ReportError."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path.name}: no such report")
    lines = path.read_text().splitlines()
    body = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    ends = [END.match(line) for line in lines if line.startswith("# end")]
    if not body or body[0][1].split("\t") != list(COLUMNS):
        raise ReportError(f"{path.name}: no header naming {' '.join(COLUMNS)}")
    if len(ends) != 1 or not ends[0] or not lines[-1].startswith("# end"):
        raise ReportError(f"{path.name}: the report is cut short or has no single closing '# end N rows' line")
    rows = [parse_row(line.split("\t"), f"{path.name}:{number}") for number, line in body[1:]]
    if int(ends[0].group(1)) != len(rows):
        raise ReportError(f"{path.name}: {len(rows)} rows, the closing line says {ends[0].group(1)}")
    seen = set()
    for row in rows:
        key = (row.point, row.layer)
        if key in seen:
            raise ReportError(f"{path.name}: {row.point} {row.layer} is reported twice")
        seen.add(key)
    for point in {row.point for row in rows}:
        device = next(row.device for row in rows if row.point == point)
        layers = {row.layer for row in rows if row.point == point}
        missing = [layer for layer in device_layers(device) if layer not in layers]
        if missing:
            raise ReportError(f"{path.name}: {point} has no row for {', '.join(missing)}")
    return rows


def differences(rows):
    """{point: {layer: xor_um2}} of the layers that differ outside the mask; a point that agrees maps to {}."""
    found = {}
    for row in rows:
        found.setdefault(row.point, {})
        if row.verdict == "differs":
            found[row.point][row.layer] = row.xor_um2
    return found


def point_verdicts(rows):
    return {point: "differs" if layers else "same" for point, layers in differences(rows).items()}


# running klayout

def kit_folder(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MACROS


def run(points, workdir, kit=None, timeout=900):
    """Compare every point in one klayout process and return the rows of its report.

    kit is the folder KLAYOUT_PATH is set to, by default the kit's
    libs.tech/klayout under PDK_ROOT.
    """
    program = shutil.which("klayout")
    if program is None:
        raise ComparisonError("klayout: the KLayout application is not on PATH. The comparison runs the kit's "
                              "PCells inside it, and the klayout Python module alone cannot load them")
    kit = Path(kit) if kit else kit_folder()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sweep = workdir / "points.json"
    sweep.write_text(json.dumps([asdict(point) for point in points], indent=1))
    report = workdir / "pcell_xor.txt"
    report.unlink(missing_ok=True)

    # The kit's library writes its preprocessed modules to TMPDIR under fixed
    # names and deletes them after import, so we give each run its own folder
    # to avoid two klayout processes racing on the same file.
    scratch = workdir / "tmp"
    scratch.mkdir(exist_ok=True)

    # KLayout's own Python takes its path from KLAYOUT_PYTHONPATH and drops PYTHONPATH, so this checkout
    # goes there for the script to import floorbias.
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("KLAYOUT_PYTHONPATH")]))
    env = {**os.environ, "KLAYOUT_PATH": str(kit), "KLAYOUT_PYTHONPATH": python_path, "TMPDIR": str(scratch)}
    command = [program, "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"points={sweep}", "-rd", f"report={report}"]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ComparisonError(f"klayout: the comparison did not end within {timeout} s") from None
    (workdir / "klayout.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        said = [line for line in (result.stderr + result.stdout).splitlines() if line.strip()][-6:]
        raise ComparisonError(f"klayout stopped with exit code {result.returncode}: " + " | ".join(said))
    return read_report(report)


# inside klayout

def load_library(kit):
    """The kit's SG13_dev library, which its autorun macro registers when KLAYOUT_PATH names the kit."""
    library = db.Library.library_by_name(LIBRARY)
    module = sys.modules.get("sg13g2_pycell_lib")
    if library is None or module is None:
        raise ComparisonError(f"{LIBRARY}: the kit's PCell library is not loaded. KLAYOUT_PATH is {kit!r} and "
                              f"must be the kit's libs.tech/klayout folder (under $PDK_ROOT/{KIT_MACROS})")
    source = Path(module.__file__).resolve()
    if kit and Path(kit).resolve() not in source.parents:
        raise ComparisonError(f"{LIBRARY}: loaded from {source.parent}, not from KLAYOUT_PATH {kit}")
    missing = [name for name in PCELLS.values() if library.layout().pcell_declaration(name) is None]
    if missing:
        raise ComparisonError(f"{LIBRARY}: no PCell {', '.join(missing)}")
    return library


def kit_cell(layout, point):
    params = {"w": f"{point.w:g}u", "l": f"{point.l:g}u"}
    if point.device not in tech.RESISTOR_DEVICES:
        params["ng"] = str(point.ng)
    cell = layout.create_cell(PCELLS[point.device], LIBRARY, params)
    if cell is None:
        raise ComparisonError(f"{point.name}: {LIBRARY} made no {PCELLS[point.device]} cell")
    return cell


def our_cell(layout, point):
    if point.device in tech.RESISTOR_DEVICES:
        return devices.resistor(layout, point.device, point.w, point.l).cell
    return devices.mos(layout, point.device, point.w, point.l, point.ng).cell


def region(cell, name):
    """Every shape of one layer under cell, merged; matched by GDS number, whatever the layer's name."""
    layer, datatype = tech.LAYERS[name]
    layout = cell.layout()
    found = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (layer, datatype):
            found.insert(cell.begin_shapes_rec(index))
    return found.merged()


def alignment(ours, kit, point):
    anchor = "PolyRes" if point.device in tech.RESISTOR_DEVICES else "Activ"
    mine, theirs = region(ours, anchor).bbox(), region(kit, anchor).bbox()
    if mine.empty() or theirs.empty():
        raise ComparisonError(f"{point.name}: no {anchor} to align on")
    return db.Vector(theirs.left - mine.left + point.offset[0], theirs.bottom - mine.bottom + point.offset[1])


def bus_edge(ours):
    """Lower edge of our gate bus: the GatPoly left once the gates and their end caps are taken away."""
    poly, active = region(ours, "GatPoly"), region(ours, "Activ")

    # Region.sized(0, n) would take n as the sizing mode, so the vertical
    # growth goes in as a vector.
    gates = (poly & active).sized(db.Vector(0, devices.RULE["Gat.c"]))
    bus = poly - gates
    if bus.is_empty():
        return None
    if bus.bbox().bottom < active.bbox().top:
        raise ComparisonError(f"our gate bus reaches below the top of the active at {active.bbox().top} nm, "
                              "so a mask there would hide the device")
    return bus.bbox().bottom


def _um2(area):
    return area * tech.DBU**2


def compare(ours, kit, point):
    move = alignment(ours, kit, point)
    edge = None if point.device in tech.RESISTOR_DEVICES else bus_edge(ours)
    rows = []
    for layer in point.layers:
        mine, theirs = region(ours, layer).moved(move), region(kit, layer)
        xor = mine ^ theirs
        mask = db.Region()
        if edge is not None and layer in MASKED_LAYERS and not mine.is_empty():
            frame = mine.bbox()
            if frame.top > edge + move.y:
                # Mask only shapes that reach down past the bus edge, because a stray shape wholly above it
                # is a difference of its own.
                attached = db.Region([polygon for polygon in mine.each_merged() if polygon.bbox().bottom < edge + move.y])
                mask = attached & db.Region(db.Box(frame.left, edge + move.y, frame.right, frame.top))
        hidden, shown = xor & mask, xor - mask
        rows.append(Row(point.name, point.device, point.w, point.l, point.ng, layer,
                        _um2(shown.area()), _um2(hidden.area()), _um2(mask.area()),
                        (move.x, move.y), "differs" if shown.area() else "same"))
    return rows


def compare_all(points, report, kit):
    import pya

    load_library(kit)
    layout = db.Layout()
    layout.dbu = tech.DBU
    rows = []
    for point in points:
        try:
            rows += compare(our_cell(layout, point), kit_cell(layout, point), point)
        except ValueError as error:
            raise ComparisonError(f"{point.name}: {error}") from None
    version = pya.Application.instance().version()
    header = (f"PCell comparison of floorbias against {LIBRARY} from {kit}, {version}",) + NOTES
    write_report(report, rows, header)
    return rows


def read_points(path):
    try:
        entries = json.loads(Path(path).read_text())
        return [Point(**entry) for entry in entries]
    except (OSError, ValueError, TypeError) as error:
        raise ComparisonError(f"points: cannot read {path}: {error}") from None


if __name__ == "__main__":
    arguments = globals()
    if "points" not in arguments or "report" not in arguments:
        sys.exit("pcells.py runs inside klayout: KLAYOUT_PYTHONPATH=. klayout -zz -r floorbias/pcells.py -rd points=FILE -rd report=FILE")
    try:
        compare_all(read_points(arguments["points"]), arguments["report"], os.environ.get("KLAYOUT_PATH"))
    except ComparisonError as error:
        sys.stderr.write(f"pcells: {error}\n")
        sys.exit(2)
