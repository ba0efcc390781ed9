"""crest_model runs in Icarus with a set of fitted parameters."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "rtl" / "crest_model.sv"


# Samples out every nanosecond, half a step after the model's own update.
RECORDER = """  initial begin
    #0.5;
    forever begin
      $display("%.6e %.9e", $realtime * 1.0e-9, out);
      #1;
    end
  end
"""


class ModelError(RuntimeError):
    pass


def read_record(output):
    """Time and out from the recorder's lines of a model run's output."""
    rows = [line.split() for line in output.splitlines() if re.fullmatch(r"\S+ \S+", line)]
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError("the model run printed a garbled record") from None
    if data.shape[0] < 2:
        raise ModelError("the model run printed no record")
    return data[:, 0], data[:, 1]


def write_parameters(parameters, path):
    Path(path).write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"\s*([A-Z]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{path}:{number}: garbled line")
        try:
            parameters[match[1]] = float(match[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: garbled value") from None
    if not parameters:
        raise ModelError(f"{path}: no parameters")
    return parameters


def instance(parameters):
    overrides = ",\n".join(f"      .{name}({value:.9g})" for name, value in parameters.items())
    overrides = f"#(\n{overrides}\n  ) " if overrides else ""
    return (f"  crest_model {overrides}dut (\n"
            "      .pd(pd), .precharge(precharge), .fast_reset(fast_reset), .trim(trim), .out(out)\n"
            "  );\n")


def simulate(parameters, body, folder, name):
    """Compile a testbench around the model with the given body and return its output."""
    folder = Path(folder).resolve()
    bench = folder / f"{name}.sv"
    bench.write_text("`timescale 1ns/1ps\n\n"
                     f"module {name};\n"
                     "  logic pd = 1'b1, precharge = 1'b1, fast_reset = 1'b1;\n"
                     "  logic [4:0] trim = 5'b10000;\n"
                     "  real out;\n\n"
                     f"{instance(parameters)}\n{body}\nendmodule\n")
    binary = folder / f"{name}.vvp"
    for command in (["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(bench)],
                    ["vvp", "-n", str(binary)]):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(folder / f"{name}.log", "a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode or re.search(r"(?im)\berror\b|\bwarning\b", done.stderr):
            raise ModelError(f"{command[0]} failed on {bench.name}, see {name}.log")
    return done.stdout
