"""Write the parameters of one model bench run into the defaults of model/wake_tia.va.

Usage: python3 -m model.defaults COMMAND_LOG, for example the tt run's
build/signoff/wake/spec/model/tt/command.log.
"""

import re
import sys
from pathlib import Path

MODEL = Path(__file__).resolve().parent / "wake_tia.va"


def parameters(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"param_(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError("no param_ figures in the run's log")
    return found


def rewrite(source, values):
    missing = []
    for name, value in values.items():
        pattern = re.compile(rf"(parameter real {name} = )\S+( from)")
        source, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}{match.group(2)}", source)
        if count != 1:
            missing.append(name)
    if missing:
        raise ValueError(f"not parameters of the model: {', '.join(missing)}")
    return source


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    try:
        values = parameters(Path(argv[1]).read_text())
        MODEL.write_text(rewrite(MODEL.read_text(), values))
    except (OSError, ValueError) as error:
        sys.exit(f"defaults: {error}")


if __name__ == "__main__":
    main(sys.argv)
