"""Figure lines of the measurement scripts"""

import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray stdout line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_failed(result, reason=None):
    assert result.returncode != 0
    assert result.stdout.strip() == "", result.stdout
    if reason:
        assert reason in result.stderr, result.stderr
