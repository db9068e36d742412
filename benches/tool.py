# ---------------------------------------------------------------------------
# tool.py  One external tool run, with its log kept
# ---------------------------------------------------------------------------

import os
import subprocess
import sys


class ToolError(RuntimeError):
    pass


def run(command, cwd, log_path, timeout, extra_env=None):
    environment = dict(os.environ, **(extra_env or {}))
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except FileNotFoundError:
        raise ToolError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ToolError(f"{' '.join(command)} did not finish within {timeout} s") from None

    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise ToolError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return result.stdout
