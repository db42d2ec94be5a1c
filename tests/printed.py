"""Figures that a measurement script prints as 'name = value' lines."""


def figure(result, name):
    for line in result.stdout.splitlines():
        key, _, value = line.partition(' = ')
        if key == name:
            return float(value)
    raise AssertionError('%s not printed: %r' % (name, result.stdout))
