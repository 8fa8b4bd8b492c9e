# ==============================================================================
# kitdrc.py  Runs the kit's KLayout DRC deck over a GDS
# ==============================================================================

import os
import pathlib
import subprocess
import xml.etree.ElementTree as ET

RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class DrcError(Exception):
    pass


def violations(report):
    """{rule: count} from a KLayout report database; DrcError if it is missing or unreadable."""
    path = pathlib.Path(report)
    if not path.is_file():
        raise DrcError(f"{report}: no DRC report")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise DrcError(f"{report}: not a KLayout report ({error})") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DrcError(f"{report}: not a KLayout report database")
    found = {}
    for item in items:
        category = item.find("category")
        if category is None or not category.text:
            raise DrcError(f"{report}: an item without a rule")
        rule = category.text.strip("'")
        found[rule] = found.get(rule, 0) + 1
    return found


def run(gds, folder):
    """The kit's main and extra rules, density aside, over gds: {rule: count}."""
    python, root = os.environ.get("PYTHON_EXE"), os.environ.get("PDK_ROOT")
    if not python or not root:
        raise DrcError("PYTHON_EXE and PDK_ROOT must name the kit's Python and the kit folder")
    runner = pathlib.Path(root) / RUNNER
    if not runner.is_file():
        raise DrcError(f"the kit's DRC runner is missing: {runner}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [python, str(runner), f"--path={pathlib.Path(gds).resolve()}", f"--run_dir={folder.resolve()}", "--no_density"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "run_drc.out").write_text(done.stdout + done.stderr)
    if "maximum ruleSet completed" not in done.stdout + done.stderr:
        raise DrcError(f"the kit's DRC did not run its extra rules to the end on {gds}; see {folder}/run_drc.out")
    reports = sorted(folder.glob("*_full.lyrdb"))
    if len(reports) != 1:
        raise DrcError(f"the kit's DRC left {len(reports)} merged reports in {folder}")
    found = violations(reports[0])
    if bool(found) != (done.returncode != 0):
        raise DrcError(f"the kit's DRC exit code {done.returncode} disagrees with its report of {sum(found.values())} violations")
    return found
