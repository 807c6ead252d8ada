# ----------------------------------------------------------------------
# charlib_adapter.py
# PySpice 1.5 ngspice-shared made fit for CharLib 1.0.0
# ----------------------------------------------------------------------

# This file runs in CharLib's own environment under build/, never in the
# project's, so it imports nothing of plinth, and PySpice and CharLib only
# inside main. Nothing of CharLib's stimulus, thresholds, measures or state
# choice is changed. PyPI serves no PySpice that CharLib 1.0.0 can use as
# it is, because PySpice 1.5 hands no .meas result back to its caller.

import json
import re
import resource
import sys
from pathlib import Path

# ngspice prints one line per result, "name = value targ= ... trig= ...",
# and keeps no vector of it in any plot that PySpice 1.5 reads.
RESULT = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>[-+0-9.eE]+)(\s|$)")
QUIET  = ("Warning:", "Note:")
RECORD = "charlib-run.json"


# ----------------------------------------------------------------------
# Pure parts
# ----------------------------------------------------------------------

def measure_values(lines, names):
    """Results of the named .meas lines, by lower-case name, from ngspice's output lines."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in lines:
        match = RESULT.match(line)
        if match and match["name"].lower() in wanted:
            found[match["name"].lower()] = float(match["value"])
    return found


def stderr_failed(lines):
    """PySpice's verdict on a run's stderr, with ngspice's notes taken as warnings."""
    return any(not line.startswith(QUIET) for line in lines)


def kept_state(harness, direction):
    """The state CharLib kept for an arc: its target pins and every stable input."""
    return {"related": harness.target_in_port.pin.name, "output": harness.target_out_port.pin.name,
            "edge": direction, "stable": {port.pin.name: port.state for port in harness.stable_in_ports}}


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
    from charlib.characterizer import TestManager
    from charlib.characterizer.run import main as charlib_main

    shared_run = NgSpiceSharedCircuitSimulator._run
    find_harness = TestManager.find_harness_by_arc
    record = {"analyses": {}, "kept": []}

    def run_with_measures(simulator, analysis_method, *args, **kwargs):
        analysis = shared_run(simulator, analysis_method, *args, **kwargs)
        record["analyses"][analysis_method] = record["analyses"].get(analysis_method, 0) + 1

        # CharLib reads a result as analysis[name], which PySpice looks up
        # among the internal parameters too, so each result goes there
        names = [measure.parameters[1] for measure in simulator._measures]
        analysis.internal_parameters.update(measure_values(simulator.ngspice._stdout, names))
        return analysis

    def send_char(shared, message, ngspice_id):
        # PySpice 1.5 fails a run on any stderr line but a warning, and
        # ngspice writes its gmin stepping notes there
        stream, _, content = message.partition(" ")
        if stream == "stderr" and content.startswith("Note:"):
            shared._error_in_stderr = stderr_failed(shared._stderr)
        return 0

    def recorded_harness(harnesses, in_port, out_port, direction):
        harness = find_harness(harnesses, in_port, out_port, direction)
        record["kept"].append(kept_state(harness, direction))
        return harness

    NgSpiceShared.send_char = send_char
    NgSpiceSharedCircuitSimulator._run = run_with_measures
    TestManager.find_harness_by_arc = recorded_harness

    # one thread a ngspice run; ngspice reads .spiceinit from the working
    # folder when the instance starts
    NgSpiceShared.new_instance().exec_command("set num_threads=1")
    try:
        status = charlib_main()
    finally:
        usage = resource.getrusage(resource.RUSAGE_SELF)
        record["cpu_s"] = usage.ru_utime + usage.ru_stime
        Path(RECORD).write_text(json.dumps(record, indent=1) + "\n")
    sys.exit(status)


if __name__ == "__main__":
    main()
