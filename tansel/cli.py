import argparse
import shutil
import subprocess
import sys
from pathlib import Path

BLOCKS = ("preamp", "trimdac")


class TanselError(Exception):
    pass


def signoff_config(block, root):
    if block not in BLOCKS:
        raise TanselError(f"unknown block '{block}'; the blocks are {', '.join(BLOCKS)}")
    config = Path(root) / "signoff" / f"{block}.toml"
    if not config.is_file():
        raise TanselError(f"block '{block}' has no sign-off configuration at {config}")
    return config


def run_signoff(block, root="."):
    config = signoff_config(block, root)
    if shutil.which("signoff") is None:
        raise TanselError("the signoff command is not on PATH")

    # signoff prints its own table and verdict; its exit status is passed on unchanged
    command = ["signoff", "run", str(config.relative_to(root))]
    return subprocess.run(command, cwd=root).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tansel")
    commands = parser.add_subparsers(dest="command", required=True)
    signoff = commands.add_parser("signoff", help="run signoff on a block's configuration")
    signoff.add_argument("block")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "signoff":
            return run_signoff(arguments.block)
    except TanselError as error:
        print(f"tansel: {error}", file=sys.stderr)
        return 2
    return 2


if __name__ == "__main__":
    sys.exit(main())
