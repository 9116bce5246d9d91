#!/usr/bin/env python3
"""Stand-in antenna deck"""
import os
import shutil
import sys

# Take the kit deck's options
options = dict(argument[2:].split("=", 1) for argument in sys.argv[1:] if "=" in argument)
layout = os.path.splitext(os.path.basename(options["path"]))[0]
report = os.path.join(options["run_dir"], f"{layout}_{options['topcell']}_antenna.lyrdb")

# Copy the case report and end as the case asks
case = os.environ["ANTENNA_CASE_REPORT"]
if case != "none":
    shutil.copyfile(case, report)
    print(f"stand-in deck wrote {report}")
if os.environ.get("ANTENNA_CASE_FINISHED", "1") == "1":
    print("Completed running Antenna checks.")
sys.exit(int(os.environ.get("ANTENNA_CASE_EXIT", "0")))
