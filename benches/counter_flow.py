#!/usr/bin/env python3
"""Counter through the stock OpenROAD flow"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from hoisense.counter_flow import (  # noqa: E402
    FlowReportError, read_route_violations, read_slacks, worst_slacks)

DESIGN = "toggle_counter"
PERIOD_NS = 500.0
# Inputs and outputs may use a fifth of the period outside the counter
PORT_DELAY_NS = 0.2 * PERIOD_NS
HOLD_MARGIN_NS = 0.1

# Slowest and fastest Liberty at the supply ends, both at -40 C. At 1.60 V the cold
# slow corner times slower than the hot one in this kit, and at 1.95 V the cold fast
# corner gives the smaller hold slack.
SLOW_LIBERTY = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIBERTY = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

STAGE = re.compile(r"^Running (\S+)\.tcl, stage (\S+)")

CONFIG = """\
export DESIGN_NAME = {design}
export PLATFORM = sky130hd
export VERILOG_FILES = {rtl}
export SDC_FILE = {sdc}

export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

export CORNERS = slow fast
export SLOW_LIB_FILES = {slow}
export FAST_LIB_FILES = {fast}
export HOLD_SLACK_MARGIN = {hold_margin}

# More threads only spin on a block this small
export NUM_CORES = 2
"""

SDC = """\
current_design {design}

create_clock -name clk -period {period} [get_ports CLK]
# Tester clock jitter
set_clock_uncertainty -setup 1.0 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# RST_N and TEST are taken as driven on the clock by the tester, which gives reset release
# its recovery and removal checks
set inputs [get_ports {{RST_N TEST COMP}}]
set_input_delay -clock clk -max {port_delay} $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max {port_delay} [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
"""

STA = """\
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef

# Stop on any port or endpoint left untimed
if {{![check_setup -verbose]}} {{
  puts "error: check_setup found untimed ports or endpoints"
  exit 1
}}

# Worst slack of each corner, recovery and removal included
foreach corner {{slow fast}} {{
  foreach {{check min_max}} {{setup max hold min}} {{
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $min_max]
    puts [format "slack %s %s %.4f ns" $corner $check [sta::time_sta_ui $slack]]
  }}
}}

report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
check_antennas
"""


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise SystemExit(f"error: {name} does not name a folder")
    return Path(value)


def main():
    flow_home = environment_path("FLOW_HOME")
    liberty = environment_path("PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/counter_flow")).resolve()
    work = run / "orfs"
    results = work / "results/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"

    # Start from an empty work folder, since the flow's make skips stages it finds built
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    config, sdc, sta = run / "config.mk", run / f"{DESIGN}.sdc", run / "sta.tcl"
    slow, fast = liberty / SLOW_LIBERTY, liberty / FAST_LIBERTY
    config.write_text(CONFIG.format(design=DESIGN, rtl=ROOT / "rtl/toggle_counter.sv", sdc=sdc,
                                    slow=slow, fast=fast, hold_margin=HOLD_MARGIN_NS))
    sdc.write_text(SDC.format(design=DESIGN, period=PERIOD_NS, port_delay=PORT_DELAY_NS))
    sta.write_text(STA.format(slow=slow, fast=fast, results=results, sdc=sdc))

    # Run the flow from the run folder, so that stray files land there
    print(f"flow in {work}", flush=True)
    started = time.monotonic()
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}"]
    with open(run / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=run, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            if stage:
                print(f"  {stage.group(2)} ({time.monotonic() - started:.0f} s)", flush=True)
        status = process.wait()
    if status != 0:
        print(f"error: the flow exited with {status}, see {run / 'flow.log'}", file=sys.stderr)
        return 1
    print(f"flow finished in {time.monotonic() - started:.0f} s", flush=True)

    # Time the routed counter at both corners
    result = subprocess.run(["openroad", "-no_init", "-exit", str(sta)], cwd=run,
                            capture_output=True, text=True)
    (run / "sta.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"error: timing exited with {result.returncode}, see {run / 'sta.log'}",
              file=sys.stderr)
        return 1

    try:
        slacks = read_slacks(result.stdout)
        worst = worst_slacks(slacks)
        violations = read_route_violations((logs / "5_2_route.log").read_text(), result.stdout)
    except (FlowReportError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in slacks.items():
        print(f"  {check} slack at the {corner} corner: {slack:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
