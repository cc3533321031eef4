"""Bench flow: the controller through the stock ORFS ASAP7 flow, with its routed timing at the slow and fast corners."""
import json
import re
import subprocess

import common

RUN = common.ROOT / "flow" / "run.sh"
STAGES = "asap7/octaphase_ctrl/base"
UNTIMED = re.compile(r"^Warning: There (is|are) .*$", re.M)
POWER = re.compile(r"^Corner: (\w+)\n(?:.*\n)*?Total\s+\S+\s+\S+\s+\S+\s+(\S+)", re.M)


def read_json(path):
    if not path.exists():
        raise common.BenchError(f"the flow left no {path.name}; see flow.log")
    return json.loads(path.read_text())


def metric(metrics, name, path):
    if name not in metrics:
        raise common.BenchError(f"{path.name} has no {name}")
    return metrics[name]


def run():
    work = common.workdir()
    done = subprocess.run(["bash", str(RUN), str(work)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise common.BenchError(f"flow/run.sh exited with {done.returncode}: {done.stdout.strip()[-400:]}; "
                                f"see {work / 'flow.log'}")

    # routed timing, worst of the two corners
    setup, hold = [], []
    for corner in ("slow", "fast"):
        log = work / f"timing_{corner}.log"
        text = log.read_text() if log.exists() else ""
        untimed = UNTIMED.search(text)
        if untimed:
            raise common.BenchError(f"timing at the {corner} corner: {untimed.group(0)}")
        figures = common.values(text)
        for name in ("setup_slack_ns", "hold_slack_ns", "endpoints"):
            if name not in figures:
                raise common.BenchError(f"timing at the {corner} corner printed no {name}; see {log}")
        if figures["endpoints"] < 1:
            raise common.BenchError(f"timing at the {corner} corner found no timed endpoint")
        setup.append(figures["setup_slack_ns"])
        hold.append(figures["hold_slack_ns"])
        common.report(f"setup_slack_{corner}_ns", figures["setup_slack_ns"])
        common.report(f"hold_slack_{corner}_ns", figures["hold_slack_ns"])
    common.report("setup_slack_ns", min(setup))
    common.report("hold_slack_ns", min(hold))

    # detailed routing
    logs = work / "logs" / STAGES
    route = read_json(logs / "5_2_route.json")
    if not (work / "reports" / STAGES / "5_route_drc.rpt").exists():
        raise common.BenchError("the detailed router left no 5_route_drc.rpt")
    common.report("route_violations", metric(route, "detailedroute__route__drc_errors", logs / "5_2_route.json"))
    common.report("antenna_nets", metric(route, "detailedroute__antenna__violating__nets", logs / "5_2_route.json"))

    # the routed block, for the datasheet
    final = read_json(logs / "6_report.json")
    path = logs / "6_report.json"
    common.report("cell_area_um2", metric(final, "finish__design__instance__area__stdcell", path))
    common.report("core_area_um2", metric(final, "finish__design__core__area", path))
    common.report("cells", metric(final, "finish__design__instance__count__stdcell", path))
    common.report("flip_flops", metric(final, "finish__design__instance__count__class:sequential_cell", path))

    # power at each corner, from the flow's own report with its default switching activity
    report = work / "reports" / STAGES / "6_finish.rpt"
    text = report.read_text() if report.exists() else ""
    totals = dict(POWER.findall(text.split("finish report_power", 1)[-1]))
    for corner in ("slow", "fast"):
        if corner not in totals:
            raise common.BenchError(f"{report.name} gives no power at the {corner} corner")
        common.report(f"power_{corner}_mw", float(totals[corner]) * 1e3)
