"""Trim logic through the kit's OpenROAD flow"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from alertbias import gates

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
DESIGN = "trim_ctrl"
CORNERS = ("slow", "fast")

# ports in the order that cir/alertbias.sp instantiates the logic
PORT_ORDER = ("clk_gated", "rst_n", "trim_we", "trim_code", "steer")

KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

LAYOUT_FIGURES = ("instances", "cells", "tap_cells", "fill_cells", "decap_cells", "diode_cells",
                  "area_um2", "core_area_um2", "die_area_um2", "die_width_um", "die_height_um",
                  "unrouted_nets")
TIMING_FIGURES = ("setup_slack", "hold_slack", "trim_code_setup", "trim_code_hold",
                  "trim_we_setup", "trim_we_hold", "period_min")

LAYOUT_TCL = r"""
read_db $::env(ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# Count the instances by kind
# cells are the logic and clock cells, every one with an output, and area_um2 is theirs.
# instances count the tap, fill, decap and diode cells too.
array set count {instances 0 cells 0 tap_cells 0 fill_cells 0 decap_cells 0 diode_cells 0}
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  incr count(instances)
  set drives 0
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {SIGNAL CLOCK} && [$mterm getIoType] eq "OUTPUT"} {
      set drives 1
    }
  }
  if {$drives} {
    incr count(cells)
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  } elseif {[string match *__tapvpwrvgnd_* $name]} {
    incr count(tap_cells)
  } elseif {[string match *__fill_* $name]} {
    incr count(fill_cells)
  } elseif {[string match *__decap_* $name]} {
    incr count(decap_cells)
  } elseif {[string match *__diode_* $name]} {
    incr count(diode_cells)
  } else {
    error "instance [$inst getName] is a $name, which is neither logic nor a known physical cell"
  }
}
foreach name {instances cells tap_cells fill_cells decap_cells diode_cells} {
  puts "figure $name $count($name)"
}
puts "figure area_um2 $area"

# Measure the core and the die
set core [$block getCoreArea]
set die [$block getDieArea]
puts "figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
puts "figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
puts "figure die_width_um [expr {double([$die dx]) / $dbu}]"
puts "figure die_height_um [expr {double([$die dy]) / $dbu}]"

# Count the nets with pins to join and no wire
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "figure unrouted_nets $unrouted"

# Check the antenna rule on the routed wires
check_antennas -report_file $::env(ANTENNA_REPORT)

# Write the netlist with its physical cells
write_verilog $::env(NETLIST)
"""

TIMING_TCL = r"""
proc load_constraints {} {
  read_sdc $::env(SDC)
  set_propagated_clock [all_clocks]
  # the SDC's loads count only once the parasitics are read after them
  read_spef $::env(SPEF)
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
load_constraints
set period [get_property [get_clocks clk_gated] period]
set data [get_ports {trim_code[*] trim_we}]

# Check that every register is clocked and every endpoint constrained
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

# Report the worst paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $::env(REPORTS)/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 3 > $::env(REPORTS)/hold.rpt
report_check_types -min_pulse_width -min_period -max_slew -max_capacitance -max_fanout -digits 3 > $::env(REPORTS)/checks.rpt
report_clock_min_period -include_port_paths > $::env(REPORTS)/min_period.rpt

puts "figure setup_slack [worst_slack -max]"
puts "figure hold_slack [worst_slack -min]"

# Bisect a bound between a value that meets and one that fails
# Latch paths that borrow report a slack of exactly 0, so a check within 0.1 ps of 0
# counts as met.
proc met {kind} {
  return [expr {[worst_slack $kind] >= -1e-4}]
}

proc pulse_met {} {
  sta::redirect_string_begin
  report_check_types -min_pulse_width -min_period -violators
  set text [sta::redirect_string_end]
  return [expr {![string match *VIOLATED* $text]}]
}

proc bisect {good bad test} {
  if {![{*}$test $good]} {
    error "bisect: $test fails at $good, where it must be met"
  }
  if {[{*}$test $bad]} {
    error "bisect: $test is met at $bad, where it must fail"
  }
  for {set step 0} {$step < 30} {incr step} {
    set middle [expr {0.5 * ($good + $bad)}]
    if {[{*}$test $middle]} {
      set good $middle
    } else {
      set bad $middle
    }
  }
  return $good
}

# Find the latest and the earliest change of the write inputs
# The input delay counts from the falling edge of clk_gated, the pin clock's rising edge,
# on which every register and the clock gate's latch take the write. Setup is the time
# before the next such edge by which the pins must be settled, hold the time after it
# for which they must stay, negative where they may change before it.
proc setup_met {ports delay} {
  set_input_delay -clock clk_gated -clock_fall -max $delay $ports
  return [met -max]
}

proc hold_met {ports delay} {
  set_input_delay -clock clk_gated -clock_fall -min $delay $ports
  return [met -min]
}

foreach {name ports} [list trim_code [get_ports {trim_code[*]}] trim_we [get_ports trim_we]] {
  set latest [bisect 0.0 [expr {2.0 * $period}] [list setup_met $ports]]
  puts "figure ${name}_setup [expr {$period - $latest}]"
  load_constraints
  set earliest [bisect 0.0 [expr {-$period}] [list hold_met $ports]]
  puts "figure ${name}_hold $earliest"
  load_constraints
}

# Find the shortest period
# The SDC scales the port budgets with the period. Setup, hold, recovery, removal,
# clock gating and pulse width are all judged, so the clock gate's half-cycle paths and
# the latch's borrowing count at their own edges.
proc period_met {period} {
  set ::trim_period_ns $period
  load_constraints
  return [expr {[met -max] && [met -min] && [pulse_met]}]
}

puts "figure period_min [bisect $period [expr {0.05 * $period}] period_met]"
"""


class FlowError(RuntimeError):
    pass


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def read_figures(text, names, source):
    """The 'figure NAME VALUE' lines of a tool's log, each once and finite."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("figure "):
            continue
        match = re.fullmatch(r"figure (\w+) (\S+)\s*", line)
        if not match:
            raise FlowError(f"{source}: cannot read the line {line!r}")
        if match[1] in found:
            raise FlowError(f"{source}: {match[1]} is printed more than once")
        try:
            value = float(match[2])
        except ValueError:
            raise FlowError(f"{source}: {match[1]} is not a number: {match[2]!r}") from None
        # OpenSTA gives 1e39 for a slack with no path behind it
        if not math.isfinite(value) or abs(value) >= 1e30:
            raise FlowError(f"{source}: {match[1]} is {match[2]}, so nothing was timed or measured")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    return found


def read_route_violations(log, report):
    """Detailed-route DRC violations: the router's last count, which its report must repeat."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed-route log holds no count of violations (DRT-0199)")
    listed = len(re.findall(r"(?m)^\s*violation type:", report))
    if int(counts[-1]) != listed:
        raise FlowError(f"the router counts {counts[-1]} violations but its report lists {listed}")
    return listed


def read_antenna_violations(log):
    """Antenna violations of the final design: the gate pins over the rule."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"the antenna check printed {len(nets)} net counts and {len(pins)} pin counts, not one each")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FlowError(f"the antenna check found {nets[0]} nets but {pins[0]} pins over the rule")
    return int(pins[0])


def read_check_setup(log):
    """Warnings of OpenSTA's check_setup, which must be empty."""
    match = re.search(r"(?ms)^check_setup begin\n(.*?)^check_setup end$", log)
    if not match:
        raise FlowError("the timing log holds no check_setup section")
    warnings = [line for line in match[1].splitlines() if line.strip()]
    if warnings:
        raise FlowError("check_setup is not clean: " + "; ".join(warnings[:5]))


def corner_figures(found, corner):
    """The figures of one corner's timing session under their bench names."""
    figures = {f"setup_slack_{corner}_ns": found["setup_slack"], f"hold_slack_{corner}_ns": found["hold_slack"]}
    for port in ("trim_code", "trim_we"):
        figures[f"{port}_setup_{corner}_ns"] = found[f"{port}_setup"]
        figures[f"{port}_hold_{corner}_ns"] = found[f"{port}_hold"]
    if not found["period_min"] > 0:
        raise FlowError(f"the shortest period at {corner} is {found['period_min']} ns")
    figures[f"fmax_{corner}_mhz"] = 1e3 / found["period_min"]
    return figures


def run(command, log, env=None, echo=None):
    """Run a tool with its output in a log; return the log's text."""
    say(" ".join(str(part) for part in command))
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen([str(part) for part in command], stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, env=env)
        except OSError as error:
            raise FlowError(f"cannot run {command[0]}: {error}") from None
        for line in process.stdout:
            stream.write(line)
            if echo and re.search(echo, line):
                say(line.rstrip())
        process.wait()
    text = Path(log).read_text()
    if process.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-30:]))
        raise FlowError(f"{Path(command[0]).name} exited with {process.returncode} (log: {log})")
    say(f"{Path(command[0]).name} took {time.monotonic() - start:.1f} s")
    return text


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Keep the caller's make settings out of the flow's make
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return env


def orfs(work, *arguments, env, log, echo=None):
    command = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2", *arguments]
    return run(command, log, env, echo)


def corner_liberty(work, env, corner):
    """The Liberty that the flow's configuration gives a corner."""
    name = f"{corner.upper()}_LIB_FILES"
    text = orfs(work, f"print-{name}", env=env, log=work / f"print_{corner}.log")
    match = re.search(rf"(?m)^{name}: (\S+)\s*$", text)
    if not match:
        raise FlowError(f"the flow's configuration gives no single {name}")
    path = Path(match[1])
    if not path.is_file():
        raise FlowError(f"{name} names {path}, which does not exist")
    return path


def place_and_route(work, env):
    """Run the stock flow from RTL to the final report, synthesis with its own cell list."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    echo = r"^Running |^\[INFO DRT-0199\]|^\[ERROR|^Error"
    orfs(work, "TRIM_FLOW_STAGE=synth", "synth", env=env, log=work / "synth.log", echo=echo)
    report = work / "logs" / "sky130hd" / DESIGN / "base" / "6_report.log"
    orfs(work, str(report), env=env, log=work / "flow.log", echo=echo)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")
    return results


def measure(folder, netlist):
    """Every figure of the routed design, by name."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = flow_environment()
    work = folder / "orfs"
    reports = folder / "reports"
    reports.mkdir(exist_ok=True)

    # Place and route
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    results = place_and_route(work, env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = after.ru_utime + after.ru_stime - usage.ru_utime - usage.ru_stime
    say(f"place and route took {wall:.1f} s wall, {cpu:.1f} s CPU")

    # Count violations, cells and area
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    route_log = logs / "5_2_route.log"
    drc_report = work / "reports" / "sky130hd" / DESIGN / "base" / "5_route_drc.rpt"
    for path in (route_log, drc_report):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path.name}")
    drc = read_route_violations(route_log.read_text(), drc_report.read_text())
    script = folder / "layout.tcl"
    script.write_text(LAYOUT_TCL)
    full_netlist = folder / f"{DESIGN}_final.v"
    layout_env = dict(env, ODB=str(results / "6_final.odb"), NETLIST=str(full_netlist),
                      ANTENNA_REPORT=str(reports / "antenna.rpt"))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", script],
               folder / "layout.log", layout_env)
    antenna = read_antenna_violations(text)
    layout = read_figures(text, LAYOUT_FIGURES, "layout.log")
    figures = {"violations": drc + antenna + layout["unrouted_nets"], "drc_violations": drc,
               "antenna_violations": antenna, **layout}

    # Time each corner on its own Liberty with the routed parasitics
    script = folder / "timing.tcl"
    script.write_text(TIMING_TCL)
    for corner in CORNERS:
        corner_reports = reports / corner
        corner_reports.mkdir(exist_ok=True)
        timing_env = dict(env, LIBERTY=str(corner_liberty(work, env, corner)), NETLIST=str(results / "6_final.v"),
                          SPEF=str(results / "6_final.spef"), SDC=str(SDC), DESIGN=DESIGN,
                          REPORTS=str(corner_reports))
        log = folder / f"timing_{corner}.log"
        text = run(["sta", "-no_init", "-no_splash", "-exit", script], log, timing_env)
        read_check_setup(text)
        figures.update(corner_figures(read_figures(text, TIMING_FIGURES, log.name), corner))

    # Type the routed netlist for the benches
    try:
        source = full_netlist.relative_to(ROOT) if full_netlist.is_relative_to(ROOT) else full_netlist
        lines, count = gates.type_netlist(full_netlist, gates.KIT_SPICE, KIT_LIBERTY, PORT_ORDER, skip_empty=True,
                                          source=f"{source.as_posix()}, the final netlist of the OpenROAD flow")
    except gates.NetlistError as error:
        raise FlowError(f"the routed netlist: {error}") from None
    netlist = Path(netlist)
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text("\n".join(lines) + "\n")
    say(f"{count} cells typed to {netlist}")
    return figures, wall, cpu


FORMATS = {"violations": "{:.0f}", "drc_violations": "{:.0f}", "antenna_violations": "{:.0f}",
           "unrouted_nets": "{:.0f}", "instances": "{:.0f}", "cells": "{:.0f}", "tap_cells": "{:.0f}",
           "fill_cells": "{:.0f}", "decap_cells": "{:.0f}", "diode_cells": "{:.0f}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--netlist", help="the routed netlist as SPICE (default: DIR/trim_ctrl_routed.sp)")
    args = parser.parse_args(argv)
    folder = Path(args.dir).resolve()
    try:
        figures, wall, cpu = measure(folder, args.netlist or folder / f"{DESIGN}_routed.sp")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures and keep them beside the run
    lines = [f"{name} = {FORMATS.get(name, '{:.4f}').format(value)}" for name, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    say(f"flow took {wall:.1f} s wall and {cpu:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
