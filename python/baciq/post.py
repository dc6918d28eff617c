"""The entry point that the post-processing of every bench shares: find the run folder, measure, print the figures
as `name = value` lines for signoff, or say on stderr why not and exit 1 (a run that can't be measured fails)."""
import os
import sys


class PostError(Exception):
    """A run whose output can't be read or measured."""


def run_dir(env):
    """The run folder that signoff gives in SIGNOFF_DIR."""
    folder = env.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set: the run folder is unknown")
    return folder


def report(tool, figures, environ=None):
    """Call figures(env) -> [(name, text), ...] and print each as `name = text`; 0 on success, 1 with the reason."""
    env = os.environ if environ is None else environ
    try:
        lines = figures(env)
    except (PostError, ValueError) as exc:
        print(f"{tool}: error: {exc}", file=sys.stderr)
        return 1
    for name, text in lines:
        print(f"{name} = {text}")
    return 0
