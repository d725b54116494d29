#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# icarus.py    Icarus Verilog compile and run for the bench scripts
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess

STDCELL = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")


class SimulationError(Exception):
    pass


def cell_models():
    """The kit's Verilog models of sg13g2_stdcell, primitives first."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    folder = os.path.join(pdk_root, STDCELL)
    paths = [os.path.join(folder, name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    for path in paths:
        if not os.path.isfile(path):
            raise SimulationError(f"the kit has no {path}")
    return paths


def simulate(sources, folder, name, plusargs=()):
    """Compile sources with iverilog -g2012 and run them in vvp.

    The logs go to NAME_compile.log and NAME_run.log in folder, and the
    run's standard output is returned.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not installed")
    for path in sources:
        if not os.path.isfile(path):
            raise SimulationError(f"{path} does not exist")
    os.makedirs(folder, exist_ok=True)

    image = os.path.join(folder, f"{name}.vvp")
    compile_log = os.path.join(folder, f"{name}_compile.log")
    result = subprocess.run(["iverilog", "-g2012", "-o", image, *sources],
                            capture_output=True, text=True)
    with open(compile_log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed on {name}, see {compile_log}")

    run_log = os.path.join(folder, f"{name}_run.log")
    result = subprocess.run(["vvp", "-n", image, *plusargs], capture_output=True,
                            text=True)
    with open(run_log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp stopped with code {result.returncode} on {name}, "
                              f"see {run_log}")
    return result.stdout
