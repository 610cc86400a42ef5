#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seq_flow.py              sequencer from RTL to routed layout
# ------------------------------------------------------------------------------

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from poicyc import openroad  # noqa: E402
from poicyc.table import MeasurementError  # noqa: E402

RUN = ROOT / "build" / "flow"
CHECKS = RUN / "checks"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "seq_timing.tcl"
SIGNOFF_SDC = Path("/opt/signoff/sdc.tcl")
DESIGN = "poicyc_sequencer"
PLATFORM = "ihp-sg13g2"
CORES = 2

# check: Liberty corner, parasitic scale
SESSIONS = {
    "setup": ("slow_1p08V_125C", 1.11),
    "hold": ("fast_1p32V_m40C", 0.89),
    "power": ("typ_1p20V_25C", 1.00),
}


class FlowError(Exception):
    """A missing tool or a failed step."""


def environment():
    """The flow's environment, after checking that every tool and kit is there."""
    tools = {name: shutil.which(name) for name in ("openroad", "yosys", "klayout", "make")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise FlowError(f"{', '.join(missing)} not on PATH")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    pdk_root = os.environ.get("PDK_ROOT", "")
    liberty = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    if not pdk_root or not liberty.is_dir():
        raise FlowError("PDK_ROOT does not hold ihp-sg13g2's standard-cell Liberty")
    if not (flow_home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"{flow_home} has no platform {PLATFORM}")
    if not SIGNOFF_SDC.is_file():
        raise FlowError(f"{SIGNOFF_SDC}, which the SDC sources, is missing")

    # abc hangs with a long TMPDIR
    settings = dict(os.environ, TMPDIR="/tmp", OPENROAD_EXE=tools["openroad"], YOSYS_EXE=tools["yosys"])
    return settings, flow_home, liberty


def run(command, log, settings, step):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=RUN, env=settings, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{step} failed (exit {result.returncode}); see {log}\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such report")
    return path.read_text(errors="replace")


def main():
    settings, flow_home, liberty = environment()
    if RUN.exists():
        shutil.rmtree(RUN)
    CHECKS.mkdir(parents=True)

    # ==========================================================================
    # Stock flow
    # ==========================================================================
    # The flow stops at the final GDS. Its 'make lvs' fails as installed, so
    # it is not run.

    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={RUN}",
         f"NUM_CORES={CORES}", "finish"], RUN / "flow.log", settings, "the OpenROAD flow")
    results = RUN / "results" / PLATFORM / DESIGN / "base"
    reports = RUN / "reports" / PLATFORM / DESIGN / "base"
    logs = RUN / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # ==========================================================================
    # One corner a session
    # ==========================================================================

    for check, (corner, scale) in SESSIONS.items():
        session = dict(settings,
                       SEQUENCER_ODB=str(results / "6_final.odb"),
                       SEQUENCER_LIB=str(liberty / f"sg13g2_stdcell_{corner}.lib"),
                       SEQUENCER_SDC=str(SDC),
                       SEQUENCER_RCX=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                       SEQUENCER_RC_SCALE=str(scale),
                       SEQUENCER_CHECK=check,
                       SEQUENCER_REPORTS=str(CHECKS))
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(TIMING)],
            CHECKS / f"{check}.log", session, f"the {check} session at {corner}")

    # ==========================================================================
    # Figures
    # ==========================================================================

    figures = {
        "setup_slack_ns": openroad.worst_slack(read(CHECKS / "setup.rpt"), "max"),
        "hold_slack_ns": openroad.worst_slack(read(CHECKS / "hold.rpt"), "min"),
        "drc_violations": openroad.route_violations(read(logs / "5_2_route.log"),
                                                    read(reports / "5_route_drc.rpt")),
        "antenna_violations": openroad.antenna_violations(read(CHECKS / "setup.log")),
        "power_uw": openroad.total_power(read(CHECKS / "power.rpt")) * 1e6,
    }
    print("setup at slow_1p08V_125C, hold at fast_1p32V_m40C, 5 % derate, routed parasitics")
    print("power at typ_1p20V_25C and 20 MHz, inputs switching in one clock period of ten (activity 0.1)")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
