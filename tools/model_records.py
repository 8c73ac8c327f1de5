#!/usr/bin/env python3
"""Mismatch record of the model: sigmas from the model bench's block runs over samples, then 1,000 model samples."""

import argparse
import datetime
import re
import shutil
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import icarus  # noqa: E402
import linearity  # noqa: E402

SOURCES = ["model/benches/model_records.sv", "model/benches/next_stage.sv", "model/bietra_model.sv",
           "rtl/bietra_logic.sv", "rtl/bus_latch.sv", "rtl/thermometer_decoder.sv", "rtl/trim_search.sv"]
CHARACTERISTICS = "model_characteristics.dat"
RELATIVE = {"SIGMA_T": [f"WEIGHT_T{segment}" for segment in range(7)],
            **{f"SIGMA_{name}": [f"WEIGHT_{name}"] for name in ("B16", "L3", "L2", "L1", "L0", "LT")},
            "SIGMA_LEG_FIXED": ["LEG_FIXED"],
            **{f"SIGMA_LEG_{bit}": [f"LEG_{bit}"] for bit in range(6)},
            "SIGMA_SINK": ["SINK_RATIO"],
            "SIGMA_MIRROR": ["MIRROR_RATIO"]}
PARAMETER = re.compile(r"^\s*defparam model_bench\.(model|load)\.(\w+) = ([^\"\s]+);$")


class RecordError(Exception):
    pass


def read_parameters(folder):
    """The model's and the next stage's parameters that the model bench wrote in folder."""
    path = folder / "model_parameters.sv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    values = {"model": {}, "load": {}}
    for line in lines:
        if match := PARAMETER.match(line):
            scope, name, text = match.groups()
            try:
                values[scope][name] = float(text)
            except ValueError:
                raise RecordError(f"{path}: {name} = {text} is not a number")
    if "WEIGHT_LT" not in values["model"] or "SPECIFIC" not in values["load"]:
        raise RecordError(f"{path} lacks the model's parameters")
    return values["model"], values["load"]


def read_agreement(folder):
    text = (folder / "command.log").read_text()
    found = re.findall(r"^inl_error_lsb = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise RecordError(f"{folder / 'command.log'}: no inl_error_lsb")
    return float(found[0])


def sigmas(nominal, samples):
    """Relative spread of each drawn parameter over the samples, pooled over the segments."""
    result = {}
    for sigma, names in RELATIVE.items():
        deviations = [sample[name] / nominal[name] - 1 for sample in samples for name in names]
        result[sigma] = statistics.pstdev(deviations)
    return result


def run_records(folder, nominal, load, characteristics, sigma, count, seed):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(characteristics, folder / CHARACTERISTICS)
    lines = ["`timescale 1ns / 1ps", "", "module record_parameters;"]
    for name, value in nominal.items():
        lines.append(f"  defparam model_records.model.{name} = {value:.12g};")
    lines.append(f'  defparam model_records.model.CHARACTERISTICS = "{CHARACTERISTICS}";')
    for name, value in load.items():
        lines.append(f"  defparam model_records.load.{name} = {value:.12g};")
    for name, value in sigma.items():
        lines.append(f"  defparam model_records.{name} = {value:.12g};")
    lines += [f"  defparam model_records.SAMPLES = {count};", f"  defparam model_records.SEED = {seed};",
              "endmodule"]
    (folder / "record_parameters.sv").write_text("\n".join(lines) + "\n")

    try:
        _, output = icarus.simulate(folder, "model_records", ["model_records", "record_parameters"], SOURCES,
                                    local=["record_parameters.sv"])
    except icarus.IcarusError as error:
        raise RecordError(str(error))

    trims = {}
    for line in output.splitlines():
        if match := re.match(r"^sample (\d+) trim (\d+) fs_error_pct (\S+)$", line):
            trims[int(match.group(1))] = (int(match.group(2)), float(match.group(3)))
    if len(trims) != count:
        raise RecordError(f"{len(trims)} of {count} samples searched")

    sweeps = {}
    for line in (folder / "record_sweeps.dat").read_text().splitlines():
        sample, code, current = line.split()
        sweeps.setdefault(int(sample), []).append(float(current))
    figures = []
    for sample in range(count):
        currents = sweeps.get(sample, [])
        if len(currents) != linearity.CODES:
            raise RecordError(f"sample {sample}: {len(currents)} codes")
        figures.append({**linearity.analyse(currents), "trim": trims[sample][0], "fs": trims[sample][1]})
    return figures


def percent(part, whole):
    return f"{100 * part / whole:.1f} %"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="output folder of signoff sim of the model bench with samples")
    parser.add_argument("record", type=Path, help="markdown file to write")
    parser.add_argument("--corners", default="slow,fast")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    report = [
        "# Model mismatch record",
        "",
        f"Generated by `make model_records` on {datetime.date.today().isoformat()}: "
        f"`tools/model_records.py {args.runs} {args.record} --corners {args.corners} "
        f"--samples {args.samples} --seed {args.seed}`. Do not edit it by hand.",
        "",
        "The sigmas come from the model bench's block decks over the fixed-seed mismatch samples of signoff "
        "(`signoff sim benches/crossings.toml model --samples 40`). The model then draws "
        f"{args.samples} samples with them at each corner, runs the trim search of the RTL and all 256 codes "
        "into the next stage, and the project's extractor gives DNL and INL. The steering and follower "
        "characteristics stay nominal, and the comparator offset is not drawn.",
        "",
        "The block decks and the core's sweep are separate netlists, so signoff's seed draws each sample's "
        "mismatch anew in each of them. A sample's inl_error_lsb therefore compares two different draws, and "
        "only the nominal run measures the model itself.",
        "",
    ]
    try:
        for corner in args.corners.split(","):
            base = args.runs / "spec" / "model"
            nominal, load = read_parameters(base / corner)
            folders = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.split("_")[-1]))
            if len(folders) < 10:
                raise RecordError(f"{len(folders)} mismatch samples of {corner} in {base}")
            samples = [read_parameters(folder)[0] for folder in folders]
            agreement = [read_agreement(folder) for folder in folders]
            sigma = sigmas(nominal, samples)
            figures = run_records(ROOT / "build" / "records" / corner, nominal, load,
                                  base / corner / CHARACTERISTICS, sigma, args.samples, args.seed)

            count = len(figures)
            fs = [figure["fs"] for figure in figures]
            inl = [figure["inl_max_lsb"] for figure in figures]
            dnl = [figure["dnl_max_lsb"] for figure in figures]
            report += [
                f"## {corner}",
                "",
                "| Sigma from the block runs | Value |",
                "|---|---|",
                *[f"| {name} | {value * 100:.4f} % |" for name, value in sigma.items()],
                "",
                f"The nominal model agreed with the transistor INL within {read_agreement(base / corner):.3f} LSB. "
                f"Over the {len(agreement)} block-run samples inl_error_lsb lay between {min(agreement):.3f} "
                f"and {max(agreement):.3f} LSB (mean {statistics.mean(agreement):.3f}).",
                "",
                "| Figure over the model samples | Value |",
                "|---|---|",
                f"| samples | {count} |",
                f"| monotonic with DNL of 0.9 LSB or less | {percent(sum(f['dnl_pass'] for f in figures), count)} |",
                f"| DNL of 0.5 LSB or less | {percent(sum(d <= 0.5 for d in dnl), count)} |",
                f"| worst DNL | {max(dnl):.3f} LSB |",
                f"| worst INL | {max(inl):.3f} LSB |",
                f"| INL mean + 3 sigma | {statistics.mean(inl) + 3 * statistics.pstdev(inl):.3f} LSB |",
                f"| trimmed full scale, mean and sigma | {statistics.mean(fs):+.3f} %, {statistics.pstdev(fs):.3f} % |",
                f"| trimmed full scale, lowest and highest | {min(fs):+.3f} %, {max(fs):+.3f} % |",
                f"| trimmed full scale outside +/-2 % | {sum(abs(value) > 2 for value in fs)} |",
                f"| trim codes used | {min(f['trim'] for f in figures)} to {max(f['trim'] for f in figures)} |",
                "",
            ]
    except (RecordError, linearity.SweepError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    args.record.write_text("\n".join(report))
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
