import os
import re
import subprocess
import sys
from pathlib import Path

from elbin.sizing.devices import Device
from elbin.sizing.tables import TableError, read_table

ROOT = Path(__file__).resolve().parents[2]
FOLLOWER = Device("pfet_01v8_lvt", 4.0, 1.0)
CURRENT = 1e-11           # A, low enough that the default gmin would move it by several percent
VPP_OFFSET = 0.5


class PointError(RuntimeError):
    pass


def table_point(corner, temperature, folder=None):
    """V1 and the follower's VSG at CURRENT from the committed tables."""
    extra = {} if folder is None else {"folder": folder}
    operating = [row for row in read_table("operating", **extra)
                 if row["corner"] == corner and row["temp_c"] == temperature]
    curve = [row for row in read_table("follower", **extra)
             if row["corner"] == corner and row["temp_c"] == temperature
             and row["device"] == FOLLOWER and row["body"] == "vpp"
             and abs(row["current_a"] / CURRENT - 1) < 1e-6]
    if len(operating) != 1 or len(curve) != 1:
        raise TableError(f"no single table point for {corner} at {temperature} C")
    return operating[0]["v1_v"], curve[0]["vsg_v"]


def deck(header, netlist, v1, vsg, vdd):
    return "\n".join([
        "follower point of the sizing table on the extracted island cell",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'options.spice'}",
        f"Vs s 0 {v1:.5f}",
        f"Vg g 0 {v1 - vsg:.5f}",
        f"Vpp vpp 0 {vdd - VPP_OFFSET:.4f}",
        "Vd d 0 0",
        "Vss vss 0 0",
        "X1 d g s vpp vss tc_pfet_island",
        ".control",
        "op",
        "let drain = i(Vd)",
        'echo "drain_current = $&drain"',
        ".endc",
        ".end",
        ""])


def measured_current(log_text):
    found = re.findall(r"^drain_current = (\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise PointError("the run printed no single drain current")
    return float(found[0])


def main():
    try:
        corner = os.environ["SIGNOFF_PROCESS"]
        temperature = int(round(float(os.environ["SIGNOFF_TEMP"])))
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"table_point: {error} is not set", file=sys.stderr)
        return 2
    v1, vsg = table_point(corner, temperature)
    path = folder / "table_point.spice"
    path.write_text(deck(header, netlist, v1, vsg, vdd))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    (folder / "table_point.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"table_point: ngspice exited with {run.returncode}", file=sys.stderr)
        return 1
    current = measured_current(run.stdout)
    print(f"follower_current_ratio = {current / CURRENT:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
