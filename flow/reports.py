"""Figures of the sequencer's flow, read from its reports: violations left after routing and the
worst slack of each corner timed alone.

Run by flow/run.sh as `python3 -m flow.reports FOLDER` from the project root.
"""

import json
import re
import sys
from pathlib import Path

# each corner at both limits of the input duty cycle, in per cent
TIMINGS = ("slow_48", "slow_52", "fast_48", "fast_52")


class ReportError(Exception):
    pass


def route_violations(metrics_text, drc_text, route_log_text):
    """Routing and DRC violations and antenna nets after detailed routing.

    The metrics give the counts. The router's DRC report and its last printed count must agree
    with them, so a report that was not rewritten or a metric that went missing cannot read as 0.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"route metrics lack {error}") from None

    markers = len(re.findall(r"^\s*violation type", drc_text, flags=re.MULTILINE | re.IGNORECASE))
    printed = re.findall(r"Number of violations = (\d+)", route_log_text)
    if not printed:
        raise ReportError("the detailed router printed no violation count")
    if markers != drc or int(printed[-1]) != drc:
        raise ReportError(f"route metrics give {drc} violations, the DRC report {markers} and the router {printed[-1]}")
    return {"drc_violations": drc, "antenna_nets": antenna, "violations": drc + antenna}


def corner_slacks(log_text, name="corner"):
    """Worst setup and hold slack of one corner's timing run, in ns."""
    # a path that the constraints leave out is no pass
    for problem in ("unconstrained", "no clock", "combinational loop", "Error", "[ERROR"):
        if problem in log_text:
            raise ReportError(f"{name}: the timing run reports '{problem}'")
    setup = re.findall(r"^setup_slack (-?\d+(?:\.\d+)?)$", log_text, flags=re.MULTILINE)
    hold = re.findall(r"^hold_slack (-?\d+(?:\.\d+)?)$", log_text, flags=re.MULTILINE)
    if len(setup) != 1 or len(hold) != 1:
        raise ReportError(f"{name}: expected one setup and one hold slack, found {len(setup)} and {len(hold)}")
    return float(setup[0]), float(hold[0])


def flow_figures(folder):
    folder = Path(folder)
    base = ("sky130hd", "sequencer", "base")
    files = {
        "metrics": folder.joinpath("logs", *base, "5_2_route.json"),
        "drc": folder.joinpath("reports", *base, "5_route_drc.rpt"),
        "route_log": folder.joinpath("logs", *base, "5_2_route.log"),
    }
    for timing in TIMINGS:
        files[timing] = folder / "sta" / f"{timing}.log"
    for path in files.values():
        if not path.is_file():
            raise ReportError(f"{path} is missing")

    figures = route_violations(files["metrics"].read_text(), files["drc"].read_text(), files["route_log"].read_text())
    setup, hold = {}, {}
    for timing in TIMINGS:
        setup[timing], hold[timing] = corner_slacks(files[timing].read_text(), timing)
        figures[f"{timing}_setup_slack_ns"] = setup[timing]
        figures[f"{timing}_hold_slack_ns"] = hold[timing]
    figures["setup_slack_ns"] = min(setup.values())
    figures["hold_slack_ns"] = min(hold.values())
    return figures


if __name__ == "__main__":
    try:
        for key, value in flow_figures(sys.argv[1]).items():
            print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    except ReportError as error:
        sys.exit(f"flow: {error}")
