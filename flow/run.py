# ------------------------------------------------------------------------------
# run.py    SAR logic through the stock OpenROAD flow, with figures
# ------------------------------------------------------------------------------
"""Synthesise, place and route the SAR logic, then print its timing, power and area."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from flow import reports
from flow.reports import ReportError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORES = 2
LIBERTY = {
    "slow":    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast":    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}


def run(command, log, cwd=None, env=None):
    """Run one step with its output in log; a failure ends the bench."""
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise ReportError(f"{Path(command[0]).name} failed with status {status}, see {log}\n" + "\n".join(tail))
    return Path(log).read_text()


def session(out, platform, results, report, corner, extra=None):
    """One OpenROAD session of flow/sta.tcl at one Liberty corner."""
    env = dict(os.environ,
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(FLOW / "nitsar_sar.sdc"),
               FLOW_LIB=str(platform / "lib" / LIBERTY[corner]),
               FLOW_REPORT=report,
               **(extra or {}))
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "sta.tcl")]
    return run(command, out / f"{report}_{corner}.txt", cwd=out, env=env)


def figures(out):
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / "ihp-sg13g2"
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)

    # Synthesis to route
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], out / "make.log")
    results = work / "results" / "ihp-sg13g2" / "nitsar_sar" / "base"
    metrics = work / "logs" / "ihp-sg13g2" / "nitsar_sar" / "base" / "5_2_route.json"
    values = {"route_violations": reports.route_violations(metrics.read_text())}

    # Slack at each Liberty corner alone
    for corner in ["slow", "fast"]:
        worst = reports.timing(session(out, platform, results, "timing", corner))
        for side, path in worst.items():
            values[f"{side}_slack_{corner}_ns"] = path.slack
            print(f"flow: worst {side} at {corner}: {path.start} to {path.end}, {path.slack:.4f} ns", file=sys.stderr)

    # Conversion activity on the routed netlist
    simulation = out / "activity.vvp"
    run(["iverilog", "-g2012", "-o", str(simulation), "-s", "activity_tb", str(FLOW / "activity_tb.v"),
         str(results / "6_final.v"), str(platform / "verilog" / "sg13g2_stdcell.v")], out / "iverilog.log")
    run(["vvp", "-n", str(simulation)], out / "vvp.log", cwd=out)

    # Power at the typical corner, and area
    text = session(out, platform, results, "power", "typical",
                   {"FLOW_VCD": str(out / "activity.vcd"), "FLOW_VCD_SCOPE": "activity_tb/dut"})
    power = reports.power(text)
    areas = reports.area(text)
    values["logic_power_uw"] = power["Total"]
    values["clock_power_uw"] = power["Clock"]
    values["register_power_uw"] = power["Sequential"]
    values["combinational_power_uw"] = power["Combinational"]
    values["logic_area_um2"] = areas["cell"]
    values["core_area_um2"] = areas["core"]
    values["die_area_um2"] = areas["die"]
    return values


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        if "FLOW_HOME" not in os.environ:
            raise ReportError("FLOW_HOME is not set")
        values = figures(out)
    except (ReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {used.ru_utime + used.ru_stime:.0f} CPU-seconds", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
