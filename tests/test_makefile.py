"""Where the Makefile's targets write."""

import os
import shlex
import subprocess
from pathlib import Path

import pytest

from iris_pincap.cli import build_parser

pytestmark = pytest.mark.usefixtures("at_root")

PINCAP = ".venv/bin/pincap"
# Targets that a user runs without meaning to change the work tree.
BUILD_TARGETS = ["all", "ci", "signoff"]
# Words that split a shell line into commands.
SEPARATORS = {";", "||", "&&", "|", "&", "(", ")"}
CORNERS = ["tt", "ss", "ff"]
# Reports of make with its default variables, which make publish copies.
PUBLISHED = sorted(
    [f"{kind}-{corner}.md" for kind in ("unseen", "pins", "split", "method", "map", "kit-median", "miller", "layers",
                                        "nets")
     for corner in CORNERS]
    + [f"{kind}-{corner}.png" for kind in ("split", "kit-error", "miller", "nets") for corner in CORNERS]
    + ["kpex.md", "extraction.md"]
)


# Run make as from a shell, without the variables of a make that runs the tests.
ALONE = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def make(*words, check=True):
    """Run make in the work tree and return its exit code and output."""
    done = subprocess.run(["make", *words], capture_output=True, text=True, timeout=120, env=ALONE)
    if check:
        assert done.returncode == 0, done.stdout + done.stderr
    return done.returncode, done.stdout + done.stderr


def commands(text):
    """Split the shell text that make -n prints into commands, each a list of words."""
    found = []
    for line in text.replace("\\\n", " ").splitlines():
        lexer = shlex.shlex(line, posix=True, punctuation_chars=True)
        lexer.whitespace_split = True
        words = []
        for word in lexer:
            if word in SEPARATORS:
                found.append(words)
                words = []
            else:
                words.append(word)
        found.append(words)
    return [words for words in found if words]


def under(path, folder):
    return Path(path).resolve().is_relative_to(Path(folder).resolve())


@pytest.mark.parametrize("target", BUILD_TARGETS)
def test_target_writes_under_build(tmp_path, target, say):
    build = tmp_path / "scratch"
    code, output = make("-n", target, f"BUILD={build}")
    found = commands(output)
    runs = [words for words in found if words[0] == PINCAP]
    assert runs, f"make -n {target} runs no pincap command:\n{output}"

    # Read each pincap command with pincap's own parser
    parser = build_parser()
    for words in runs:
        # Stand 0 for each shell variable, such as $cell or $status, which make -n leaves unexpanded.
        args = parser.parse_args(["0" if word.startswith("$") else word for word in words[1:]])
        # Check each report folder and library, a default of reports/ among them
        for name in ("reports", "out"):
            value = getattr(args, name, None)
            if value is not None:
                assert under(value, build), f"{' '.join(words)} writes {value}, outside {build}"
        assert under(args.build, build), f"{' '.join(words)} builds in {args.build}, outside {build}"

    # Refuse any other word that names the committed folders
    named = [word for words in found for word in words
             if (word.rstrip("/") in ("reports", "lib") and words[0] != PINCAP) or word.startswith(("reports/", "lib/"))]
    assert not named, f"make -n {target} names the committed folders: {named}"
    say(f"make -n {target}: {len(runs)} pincap commands, each writing under the build folder")


def test_publish_copies_every_report(say):
    code, output = make("-n", "publish-reports", "BUILD=scratch")
    copies = [words for words in commands(output) if words[0] == "cp"]
    assert len(copies) == 1, output
    names = sorted(Path(word).name for word in copies[0][1:-1])
    assert names == PUBLISHED
    tracked = subprocess.run(["git", "ls-files", "reports"], capture_output=True, text=True, check=True).stdout.split()
    assert sorted(Path(name).name for name in tracked) == sorted(PUBLISHED + ["signoff-full.md"])
    say(f"make publish copies {len(names)} reports, and with signoff-full.md they are the committed ones")


def build_reports(folder, names):
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text(f"report {name}\n")


def test_publish_refuses_a_missing_report(tmp_path, say):
    # Leave out one report, so that publish must stop before its first copy.
    build = tmp_path / "build"
    build_reports(build / "reports", [name for name in PUBLISHED if name != "kpex.md"])
    out = tmp_path / "committed"
    code, output = make("-s", "publish-reports", f"BUILD={build}", f"PUBLISH={out}", check=False)
    assert code != 0, output
    assert "publish: missing under" in output and "kpex.md" in output, output
    assert not out.exists() or not any(out.iterdir()), "publish copied reports though one was missing"
    say(f"a missing kpex.md stops publish before any copy: {output.splitlines()[0]}")


def test_publish_copies_the_build_reports(tmp_path, say):
    build = tmp_path / "build"
    build_reports(build / "reports", PUBLISHED)
    out = tmp_path / "committed"
    code, output = make("-s", "publish-reports", f"BUILD={build}", f"PUBLISH={out}")
    assert sorted(path.name for path in out.iterdir()) == PUBLISHED
    assert all((out / name).read_text() == f"report {name}\n" for name in PUBLISHED)
    assert "did not copy signoff-full.md" in output and not (out / "signoff-full.md").exists(), output
    say("publish copies every report and keeps signoff-full.md where make signoff has not run")

    # Copy the sign-off report once make signoff has written it
    (build / "reports" / "signoff-full.md").write_text("sign-off\n")
    make("-s", "publish-reports", f"BUILD={build}", f"PUBLISH={out}")
    assert (out / "signoff-full.md").read_text() == "sign-off\n"
    say("publish copies signoff-full.md once make signoff has written it")


# Variables passed to the shell

BAD_VARIABLES = [
    ("CELLS", "clkbuf_8;rm", "clkbuf_8;rm"),
    ("CELLS", "clkbuf_8 inv_1-", "inv_1-"),
    ("HELD", "a,b", "a,b"),
    ("CORNERS", "tt`id`", "tt`id`"),
    ("CORNERS", "tt$x", "tt$x"),
    ("CHECK_CORNERS", "tt ss|", "ss|"),
    ("NETS", "sel clock;x", "clock;x"),
    ("KPEX_CELLS", "fa_1'", "fa_1'"),
    ("PEERS", "kpex&", "kpex&"),
    ("JOBS", "4x", "4x"),
    ("JOBS", "4 2", "4 2"),
    ("JOBS", "", ""),
    ("BUILD", "build;x", "build;x"),
    ("BUILD", "my build", "my build"),
    ("REPORTS", "out/r*", "out/r*"),
    ("PUBLISH", "a>b", "a>b"),
]


@pytest.mark.parametrize("variable, value, word", BAD_VARIABLES)
def test_bad_variable_stops_before_any_step(variable, value, word, say):
    done = subprocess.run(["make", "-n", "all", f"{variable}={value}"], capture_output=True, text=True, timeout=60,
                          env=ALONE)
    assert done.returncode == 2 and done.stdout == "", done.stdout + done.stderr
    lines = done.stderr.splitlines()
    assert len(lines) == 1 and f"*** {variable} holds '{word}', but only " in lines[0], done.stderr
    say(f"{variable}={value!r}: {lines[0]}")


def test_make_function_in_a_variable_is_not_run(tmp_path, say):
    # Give a variable a make function that would write a file if anything expanded it
    marker = tmp_path / "expanded"
    for variable in ("CORNERS", "BUILD", "JOBS"):
        done = subprocess.run(["make", "-n", "all", f"{variable}=$(shell touch {marker})"], capture_output=True,
                              text=True, timeout=60, env=ALONE)
        assert done.returncode == 2 and f"*** {variable} holds '$(shell" in done.stderr, done.stderr
        assert not marker.exists()
        say(f"{variable} holding $(shell touch ...): stopped, nothing written")


def test_bad_variable_from_the_environment(say):
    done = subprocess.run(["make", "-n", "all"], capture_output=True, text=True, timeout=60,
                          env=dict(ALONE, CELLS="clkbuf_8;rm"))
    assert done.returncode == 2 and "*** CELLS holds 'clkbuf_8;rm', but only names" in done.stderr, done.stderr
    say(f"CELLS from the environment: {done.stderr.strip()}")


def test_good_variables_pass(tmp_path, say):
    build = f"{tmp_path}/b-1.x+y"
    code, output = make("-n", "all", "CELLS=clkbuf_8 inv_1", "HELD=", "CORNERS=tt", "JOBS=3", f"BUILD={build}", "PEERS=",
                        "NETS=sel clock")
    assert f"pincap --build {build} -j 3 extract" in output and "for cell in clkbuf_8 inv_1 ; do" in output
    assert "check nets $corner sel clock" in output
    say("names, a count and a path of the allowed characters pass")
