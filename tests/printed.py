def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found
