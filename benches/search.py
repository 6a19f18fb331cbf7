# ----------------------------------------------------------------------------
# search.py    Runs the trim search RTL against a part's table
# ----------------------------------------------------------------------------
"""Trims one part by running rtl/trim_search.sv in Icarus.

The part is a table of OSC frequencies in Hz indexed [RANGE][CODE]. The
table is written as one "RANGE CODE hertz" line a setting, and the OSC
model in tb/osc_model.sv plays it to the RTL. The search algorithm lives
in the RTL alone, so this module only writes, runs and reads.
"""

import math
import pathlib
import re
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "trim_search.sv"
OSC_MODEL = ROOT / "tb" / "osc_model.sv"
HARNESS = ROOT / "tb" / "search_harness.sv"

RANGES, CODES = 8, 256
FIELDS = {"range": 3, "code": 8, "done": 1, "error": 1, "count": 16}
RESULT = re.compile(r"^result\s+(.*)$", re.M)


def write_table(frequencies, path):
    """Writes an 8 x 256 table of frequencies in Hz, one setting a line."""
    rows = list(frequencies)
    if len(rows) != RANGES or any(len(list(row)) != CODES for row in rows):
        raise ValueError(f"the table must be {RANGES} x {CODES} frequencies")
    lines = []
    for range_, row in enumerate(rows):
        for code, hertz in enumerate(row):
            hertz = float(hertz)
            if not math.isfinite(hertz) or hertz <= 0:
                raise ValueError(f"RANGE {range_} CODE {code}: {hertz} Hz is no frequency")
            lines.append(f"{range_} {code} {hertz:.6f}\n")
    pathlib.Path(path).write_text("".join(lines))
    return path


def read_table(path):
    """The 8 x 256 frequencies of a table file, with its order checked."""
    try:
        words = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error}")
    if len(words) != RANGES * CODES:
        raise ValueError(f"{path}: {len(words)} settings, not {RANGES * CODES}")
    table = [[0.0] * CODES for _ in range(RANGES)]
    for index, row in enumerate(words):
        try:
            range_, code, hertz = int(row[0]), int(row[1]), float(row[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}: unreadable line {index + 1} {' '.join(row)!r}")
        if len(row) != 3 or (range_, code) != divmod(index, CODES) or not hertz > 0:
            raise ValueError(f"{path}: line {index + 1} out of order or not a frequency")
        table[range_][code] = hertz
    return table


def tools():
    """Paths of iverilog and vvp, or an error naming the missing one."""
    found = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in found.items() if path is None]
    if missing:
        raise RuntimeError(f"{' and '.join(missing)} not found on PATH")
    return found


def compile_bench(sources, top, output):
    """Compiles sources with iverilog, raising with its messages on failure."""
    command = [tools()["iverilog"], "-g2012", "-s", top, "-o", str(output)] + [str(path) for path in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not pathlib.Path(output).exists():
        raise RuntimeError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return output


def run_vvp(image, arguments, folder):
    """Runs a compiled bench in folder and returns its standard output."""
    command = [tools()["vvp"], "-n", str(image)] + list(arguments)
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise RuntimeError(f"vvp failed ({done.returncode}):\n{done.stdout}{done.stderr}")
    return done.stdout


def parse_fields(text, fields=FIELDS):
    """Values of a result line's binary fields; None for a field with unknown bits.

    Raises ValueError when a field is missing or is not a run of 0, 1, x and z
    of its width.
    """
    values = {}
    for name, width in fields.items():
        match = re.search(rf"(?<!\S){name}=(\S+)", text)
        if not match:
            raise ValueError(f"no {name} in {text!r}")
        word = match.group(1).lower()
        if len(word) != width or not re.fullmatch(r"[01xz]+", word):
            raise ValueError(f"{name}={word} is not {width} bits")
        values[name] = int(word, 2) if re.fullmatch(r"[01]+", word) else None
    return values


def parse_result(output):
    """The one result line of the harness, as integers."""
    lines = RESULT.findall(output)
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} result lines in the harness output")
    values = parse_fields(lines[0])
    unknown = [name for name, value in values.items() if value is None]
    if unknown:
        raise ValueError(f"unknown bits in {', '.join(unknown)}")
    return values


def run_search(frequencies, folder, allow_error=False, noise=None):
    """Trims one part and returns range, code, done, error and count.

    noise, if given, is a step in seconds and a series of fractional
    frequency deviations from time zero, played onto OSC. Raises on a
    missing tool, a failed compile or run, a garbled result, a search that
    never ends, and, unless allow_error, a search ending in ERROR.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = write_table(frequencies, folder / "osc_table.txt")
    arguments = [f"+table={table.name}"]
    if noise is not None:
        step, values = noise
        lines = [f"{step * 1e9:.3f}\n"] + [f"{float(value):.6e}\n" for value in values]
        (folder / "osc_noise.txt").write_text("".join(lines))
        arguments.append("+noise=osc_noise.txt")
    image = compile_bench([RTL, OSC_MODEL, HARNESS], "search_harness", folder / "search.vvp")
    result = parse_result(run_vvp(image, arguments, folder))
    if not result["done"]:
        raise RuntimeError("the search did not end")
    if result["error"] and not allow_error:
        raise RuntimeError(f"the search ended in ERROR at RANGE {result['range']} CODE {result['code']}")
    return result
