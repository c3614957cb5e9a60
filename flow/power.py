#!/usr/bin/env python3
"""Energy and leakage of lpw_control from OpenSTA's report_power over simulated windows."""
import math
import pathlib
import re
import sys

# run folder under the power folder, and the suffix of its figures
RUNS = (("1n", ""), ("100p", "_100p"), ("10n", "_10n"))

TIME_UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

# The testbench's window and the dump's span agree to the dump's resolution.
WINDOW_TOLERANCE_NS = 1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
ANNOTATED_LINE = re.compile(r"^Annotated (\d+) pin activities\.\s*$")
ANNOTATION_ROW = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$")
WINDOW_LINE = re.compile(r"^window_ns = (\S+)\s*$")


class PowerError(Exception):
    pass


def read_lines(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise PowerError(f"{path}: {error.strerror}") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0.0:
        raise PowerError(f"{where}: not a finite value of at least zero: {text!r}")
    return value


def only(found, path, what):
    if not found:
        raise PowerError(f"{path}: no {what}")
    if len(found) > 1:
        raise PowerError(f"{path}: {what} given {len(found)} times")
    return found[0]


def testbench_window_ns(path):
    """Window length that the testbench prints, start's rise to clk_req's fall."""
    found = [match.group(1) for line in read_lines(path) if (match := WINDOW_LINE.match(line))]
    value = number(only(found, path, "window_ns line"), path)
    if value <= 0.0:
        raise PowerError(f"{path}: empty window")
    return value


def vcd_span_ns(path):
    """Time from the first to the last time stamp of a VCD file, which is what read_vcd averages over."""
    scale = None
    first = last = None
    header = []
    in_header = True
    try:
        with path.open() as vcd:
            for line in vcd:
                if in_header:
                    header.append(line)
                    if "$enddefinitions" in line:
                        in_header = False
                        scale = timescale_ns(" ".join(header), path)
                    continue
                if line.startswith("#"):
                    stamp = line[1:].strip()
                    if not stamp.isdigit():
                        raise PowerError(f"{path}: garbled time stamp {line.strip()!r}")
                    if last is not None and int(stamp) < last:
                        raise PowerError(f"{path}: time runs backwards at #{stamp}")
                    last = int(stamp)
                    if first is None:
                        first = last
    except OSError as error:
        raise PowerError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise PowerError(f"{path}: not a text file") from None
    if scale is None:
        raise PowerError(f"{path}: no $enddefinitions")
    if first is None or last == first:
        raise PowerError(f"{path}: no time passes in the dump")
    return (last - first) * scale


def timescale_ns(header, path):
    match = re.search(r"\$timescale\s+(1|10|100)\s*([munpf]?s)\s+\$end", header)
    if not match:
        raise PowerError(f"{path}: no readable $timescale")
    return int(match.group(1)) * TIME_UNITS_NS[match.group(2)]


def sta_power(path):
    """Total and leakage power in W from report_power, after read_vcd annotated every pin."""
    lines = read_lines(path)
    annotated = int(only([m.group(1) for line in lines if (m := ANNOTATED_LINE.match(line))],
                         path, "read_vcd annotation line"))
    if annotated == 0:
        raise PowerError(f"{path}: read_vcd annotated no pin")
    rows = {}
    for line in lines:
        match = ANNOTATION_ROW.match(line)
        if match:
            if match.group(1) in rows:
                raise PowerError(f"{path}: {match.group(1)} pins given twice")
            rows[match.group(1)] = int(match.group(2))
    if rows.get("vcd") != annotated:
        raise PowerError(f"{path}: {rows.get('vcd')} pins from the VCD, {annotated} annotated")
    if rows.get("unannotated", 0) != 0:
        raise PowerError(f"{path}: {rows['unannotated']} pins without activity from the VCD")

    totals = only([m for line in lines if (m := TOTAL_LINE.match(line))], path, "Total line")
    internal, switching, leakage, total = (number(text, path) for text in totals.groups())
    if total <= 0.0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise PowerError(f"{path}: the Total line does not add up")
    return total, leakage


def figures(power_dir):
    result = {}
    for run, suffix in RUNS:
        folder = power_dir / run
        window_ns = vcd_span_ns(folder / "window.vcd")
        printed_ns = testbench_window_ns(folder / "testbench.log")
        if abs(window_ns - printed_ns) > WINDOW_TOLERANCE_NS:
            raise PowerError(f"{folder}: the dump spans {window_ns} ns, the testbench's window {printed_ns} ns")
        total_w, leakage_w = sta_power(folder / "sta.log")
        result[f"controller_energy{suffix}_pj"] = round(total_w * window_ns * 1e3, 2)
        if not suffix:
            result["controller_leakage_nw"] = round(leakage_w * 1e9, 3)
        result[f"controller_window{suffix}_us"] = round(window_ns * 1e-3, 4)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: power.py POWER_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(pathlib.Path(argv[1]))
    except PowerError as error:
        print(f"power.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
