"""Command-line plumbing shared by the measurement scripts."""

import argparse
import sys

from measure import MeasureError


class Parser(argparse.ArgumentParser):
    # argparse exits with 2 on a bad option, and every fault here must exit with 1
    def error(self, message):
        self.print_usage(sys.stderr)
        sys.exit(f"error: {message}")


def run(main):
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
