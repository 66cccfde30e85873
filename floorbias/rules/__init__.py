"""Our own layout rules, run on GDS files with klayout.db."""


def declarations(argv, option, parse, usage):
    """[[gds, top, [declared ...]]] from GDS [--top CELL] [OPTION VALUE ...] ... on a command line.

    Each --top and OPTION belongs to the GDS before it, and parse turns its
    value into a declaration.
    """
    jobs = []
    words = list(argv)
    while words:
        word = words.pop(0)
        if word in ("-h", "--help"):
            print(usage)
            raise SystemExit(0)
        if word in (option, "--top"):
            if not jobs or not words:
                raise ValueError(f"{word} needs a value and must follow its GDS")
            value = words.pop(0)
            if word == "--top":
                jobs[-1][1] = value
            else:
                jobs[-1][2].append(parse(value))
        elif word.startswith("-"):
            raise ValueError(f"unknown option {word}")
        else:
            jobs.append([word, None, []])
    if not jobs:
        raise ValueError("no GDS given")
    return jobs
