"""Benches of sitter_bias rewritten to run sitter_bias_vbg, one deck a call."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/product_decks.py"
PRODUCT = "sitter_bias_vbg"
INCLUDE = "cells/sitter_bias.spice"
PRODUCT_INCLUDE = "cells/sitter_bias_vbg.spice"
INCLUDE_CARDS = (".include", ".inc")
LOAD = "10p"

# Port count of each macro and its counterpart. The path gains VBG and then VSSK, which is tied
# to the instance's own VSS node.
MODELS = {
    "sitter_bias": (7, "sitter_bias_vbg", False),
    "sitter_bias_path": (13, "sitter_bias_vbg_path", True),
}
PRODUCT_MODELS = ("sitter_bias_vbg", "sitter_bias_vbg_path")


class DeckError(Exception):
    """A deck that the transform does not recognise."""


def vbg_node(instance):
    return "vbg" if instance.lower() == "xdut" else f"vbg_{instance}"


def is_continued(lines, index):
    return index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+")


def card_words(lines, index):
    """Words of the card that starts at lines[index], over its continuation lines."""
    words = lines[index].split()
    for line in lines[index + 1:]:
        if not line.lstrip().startswith("+"):
            break
        words += line.lstrip()[1:].split()
    return words


def include_path(words):
    if len(words) < 2 or words[0].lower() not in INCLUDE_CARDS:
        return None
    return words[1].strip("\"'")


def rewrite_include(words, where, count):
    path = include_path(words)
    if path is None or Path(path).name not in ("sitter_bias.spice", "sitter_bias_vbg.spice"):
        return None
    if len(words) != 2 or words[0].lower() != ".include" or path != INCLUDE:
        raise DeckError(f"{where}: expected '.include {INCLUDE}', got {' '.join(words)!r}")
    if count:
        raise DeckError(f"{where}: a second '.include {INCLUDE}'")
    return f".include {PRODUCT_INCLUDE}"


def macro_model(words):
    """The macro that an instance line names, if any, wherever it sits on the line."""
    for word in words[1:]:
        name = word.split("=")[0].lower()
        if name in MODELS or name in PRODUCT_MODELS:
            return name
    return None


def rewrite_instance(line, where, netlist):
    words = line.split()
    model = macro_model(words)
    if model is None:
        return None
    if model in PRODUCT_MODELS:
        raise DeckError(f"{where}: {words[0]} already runs {model}")
    if words[-1].lower() != model or any(mark in line for mark in "=$;"):
        raise DeckError(f"{where}: {words[0]} has parameters or a comment after its nodes")

    ports, product_model, with_vssk = MODELS[model]
    instance, nodes = words[0], words[1:-1]
    if len(nodes) != ports:
        raise DeckError(f"{where}: {instance} has {len(nodes)} nodes, {model} has {ports} ports")

    node = vbg_node(instance)
    capacitor = f"cvbg_{instance}"
    for name in (node, capacitor):
        if re.search(rf"(?<![\w.]){re.escape(name)}(?!\w)", netlist, re.IGNORECASE):
            raise DeckError(f"{where}: the deck already names {name}")

    added = [node, nodes[1]] if with_vssk else [node]
    return [" ".join([instance, *nodes, *added, product_model]), f"{capacitor} {node} 0 {LOAD}"]


def transform(text, source):
    """The deck of sitter_bias at source, rewritten to run sitter_bias_vbg with 10 pF on VBG."""
    lines = text.splitlines()
    title = lines[0].split() if lines else []
    if not title or title[0].startswith(".") or (title[0].lower().startswith("x") and macro_model(title)):
        raise DeckError(f"{source}:1: no title line")
    output = [f"{lines[0].rstrip()} (generated from {source} by {SCRIPT}, runs {PRODUCT})"]

    netlist = "\n".join(line for line in lines[1:] if not line.lstrip().startswith("*"))
    includes = instances = 0
    in_control = False
    for index, line in enumerate(lines[1:], 1):
        where = f"{source}:{index + 1}"
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            in_control = True
        elif first == ".endc":
            in_control = False
        if in_control or not words or first.startswith("*"):
            output.append(line)
            continue

        include = rewrite_include(words, where, includes)
        if include is not None:
            includes += 1
            output.append(include)
            continue

        if first.startswith("x") and is_continued(lines, index):
            if macro_model(card_words(lines, index)) is not None:
                raise DeckError(f"{where}: an instance of the macro continued over several lines")
        elif first.startswith("x"):
            rewritten = rewrite_instance(line, where, netlist)
            if rewritten is not None:
                instances += 1
                output.extend(rewritten)
                continue
        output.append(line)

    if in_control:
        raise DeckError(f"{source}: .control without .endc")
    if includes != 1:
        raise DeckError(f"{source}: no '.include {INCLUDE}'")
    if not instances:
        raise DeckError(f"{source}: no instance of {' or '.join(MODELS)}")
    return "\n".join(output) + "\n"


def source_label(path):
    """The source as the project names it, from its root."""
    resolved = path.resolve()
    try:
        return resolved.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the {PRODUCT} version of a sitter_bias bench.")
    parser.add_argument("source", type=Path, help="the bench, e.g. benches/noise.sp")
    parser.add_argument("target", type=Path, help="the deck to write")
    args = parser.parse_args(argv)

    try:
        text = args.source.read_text()
    except OSError as error:
        print(f"product_decks.py: {args.source}: cannot read: {error.strerror or error}", file=sys.stderr)
        return 1
    try:
        deck = transform(text, source_label(args.source))
    except DeckError as error:
        print(f"product_decks.py: error: {error}", file=sys.stderr)
        return 1

    # Write beside the target and rename, so that a failed run leaves no deck behind
    args.target.parent.mkdir(parents=True, exist_ok=True)
    partial = args.target.with_name(args.target.name + ".partial")
    partial.write_text(deck)
    os.replace(partial, args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
