#!/usr/bin/env python3
"""Stock OpenROAD flow of the sequencer in $SIGNOFF_DIR, RUN_FOLDER or build/flow, with its slack and violations."""
import os
import resource
import shutil
import signal
import subprocess
import sys
import time

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW_DIR)
sys.path.insert(0, FLOW_DIR)

import figures  # noqa: E402

DEFAULT_RUN = os.path.join(ROOT, "build", "flow")
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
SIGNOFF_SDC = "/opt/signoff/sdc.tcl"
LIBS = ["sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"]
THREADS = 2
TIMEOUT_S = 900
FLOW_FOLDERS = ["logs", "objects", "reports", "results"]


class FlowError(RuntimeError):
    pass


def run_folder(argv):
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.abspath(os.environ["SIGNOFF_DIR"])
    if len(argv) > 1:
        return os.path.abspath(argv[1])
    return DEFAULT_RUN


def check_inputs():
    """The flow's Makefile, the kit's slow and fast Liberty, make and sign-off's SDC helper."""
    flow_home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    makefile = os.path.join(flow_home, "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"no flow Makefile at {makefile} (FLOW_HOME)")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    for lib in LIBS:
        path = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", lib)
        if not os.path.isfile(path):
            raise FlowError(f"no Liberty file {path}")
    if not os.path.isfile(SIGNOFF_SDC):
        raise FlowError(f"no {SIGNOFF_SDC}, which the constraints source")
    if shutil.which("make") is None:
        raise FlowError("make is not on the PATH")
    return flow_home, makefile


def run_flow(makefile, flow_home, work_home, log_path):
    """The flow's own 'finish' target, with its output in log_path. Returns wall and CPU seconds."""
    command = ["make", "--no-print-directory", "-f", makefile,
               f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}",
               f"WORK_HOME={work_home}", f"NUM_CORES={THREADS}", "FLOW_VARIANT=base", "finish"]
    env = dict(os.environ, FLOW_HOME=flow_home, NUM_CORES=str(THREADS))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work_home, env=env, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow took over {TIMEOUT_S} s; see {log_path}")
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        with open(log_path) as log:
            tail = log.readlines()[-30:]
        sys.stderr.write("".join(tail))
        raise FlowError(f"the flow failed with status {status}; see {log_path}")
    return wall, cpu


def main(argv):
    work_home = run_folder(argv)
    try:
        flow_home, makefile = check_inputs()
        os.makedirs(work_home, exist_ok=True)
        for folder in FLOW_FOLDERS:
            shutil.rmtree(os.path.join(work_home, folder), ignore_errors=True)
        wall, cpu = run_flow(makefile, flow_home, work_home, os.path.join(work_home, "flow.log"))
        values = figures.flow_figures(work_home)
    except (FlowError, figures.FlowReportError) as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        return 1
    print(f"sequencer flow: {wall:.0f} s wall, {cpu:.0f} s CPU, in {work_home}", file=sys.stderr)
    for line in figures.format_figures(values):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
