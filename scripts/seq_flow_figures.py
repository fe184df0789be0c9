#!/usr/bin/env python3
"""Command bench 'flow' of signoff/romquadmult.toml (no corners): the sequencer's figures
from the stock OpenROAD flow's own reports.

    python3 scripts/seq_flow_figures.py [--no-make] [WORK]     (WORK defaults to build/flow)

First brings the flow up to date (`make seq-flow`, one make at a time), unless --no-make.
Then prints, and nothing else under a name:

    setup_slack_ns      worst of the flow's final setup slack (finish__timing__setup__ws) and
                        of every path in its final `report_checks -path_delay max` (recovery
                        included), slow and fast corners, with the SDC's 5 % derate
    hold_slack_ns       the same for hold (finish__timing__hold__ws) and `-path_delay min`,
                        removal included
    route_violations    the detailed router's violations left (detailedroute__route__drc_errors)
                        or the entries of its DRC report, whichever is more

Any report, section or value it cannot find or read stops it with a non-zero exit: the flow
run on both corners (read_liberty -corner slow and fast in the final report's log), the
derate in the final SDC, a removal and a recovery path among the final checks.
"""

import json
import os
import re
import subprocess
import sys

BASE = "sky130hd/rqm_seq/base"


def fail(msg):
    sys.exit("seq_flow_figures.py: error: " + msg)


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        fail("cannot read %s (%s)" % (path, e.strerror))


def metric(path, key):
    try:
        data = json.loads(read(path))
    except ValueError:
        fail("%s is not JSON" % path)
    if key not in data:
        fail("%s has no %s" % (path, key))
    try:
        return float(data[key])
    except (TypeError, ValueError):
        fail("%s: %s is %r, not a number" % (path, key, data[key]))


def section(text, title, path):
    """The body of one '<title>' section of an ORFS report, up to the next rule."""
    m = re.search(r"^%s\n-+\n(.*?)(?=^=+$|\Z)" % re.escape(title), text, re.M | re.S)
    if not m:
        fail("%s has no section '%s'" % (path, title))
    return m.group(1)


def path_slacks(body, what, path):
    slacks = [float(s) for s in re.findall(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)",
                                           body, re.M)]
    if not slacks:
        fail("%s: no path slack in %s" % (path, what))
    return slacks


def main(argv):
    args = [a for a in argv[1:] if a != "--no-make"]
    work = args[0] if args else "build/flow"
    if "--no-make" not in argv:
        os.makedirs("build/seq", exist_ok=True)
        with open("build/seq/flow_make.log", "w") as log:
            r = subprocess.run(["flock", "build/seq/flow.lock", "make", "-s",
                                "--no-print-directory", "seq-flow"],
                               stdout=log, stderr=subprocess.STDOUT)
        if r.returncode != 0:
            fail("the flow failed (build/seq/flow_make.log)")

    logs = os.path.join(work, "logs", BASE)
    reports = os.path.join(work, "reports", BASE)
    results = os.path.join(work, "results", BASE)

    log = read(os.path.join(logs, "6_report.log"))
    for corner in ("slow", "fast"):
        if not re.search(r"^read_liberty -corner %s \S+" % corner, log, re.M):
            fail("the final report did not read a %s Liberty (6_report.log)" % corner)
    sdc = read(os.path.join(results, "6_final.sdc"))
    for m in (r"set_timing_derate -early 0\.95", r"set_timing_derate -late 1\.05"):
        if not re.search(m, sdc):
            fail("6_final.sdc lacks '%s'" % m.replace("\\", ""))

    rpt_path = os.path.join(reports, "6_finish.rpt")
    rpt = read(rpt_path)
    smax = section(rpt, "finish report_checks -path_delay max", rpt_path)
    smin = section(rpt, "finish report_checks -path_delay min", rpt_path)
    if "recovery check" not in smax:
        fail("%s: no recovery path among the max checks" % rpt_path)
    if "removal check" not in smin:
        fail("%s: no removal path among the min checks" % rpt_path)

    final = os.path.join(logs, "6_report.json")
    setup = min([metric(final, "finish__timing__setup__ws")]
                + path_slacks(smax, "the max checks", rpt_path))
    hold = min([metric(final, "finish__timing__hold__ws")]
               + path_slacks(smin, "the min checks", rpt_path))

    drt = metric(os.path.join(logs, "5_2_route.json"), "detailedroute__route__drc_errors")
    drc = read(os.path.join(reports, "5_route_drc.rpt"))
    entries = len(re.findall(r"^\s*violation type:", drc, re.M))
    if drt != int(drt):
        fail("5_2_route.json: drc_errors %r is not a count" % drt)

    print("setup_slack_ns = %.3f" % setup)
    print("hold_slack_ns = %.3f" % hold)
    print("route_violations = %d" % max(int(drt), entries))


if __name__ == "__main__":
    main(sys.argv)
