# ------------------------------------------------------------------------------
# loop_damage.py  damaged loop-gain files for the loop tests
# ------------------------------------------------------------------------------
def letter_in_number(lines):
    lines[40] = lines[40].replace("e", "x", 1)


def header_renamed(lines):
    lines[0] = lines[0].replace("lg_ph", "ph")


def value_not_finite(lines):
    words = lines[40].split()
    lines[40] = " ".join(words[:1] + ["nan"] + words[2:])


def frequency_falls(lines):
    lines[40], lines[41] = lines[41], lines[40]
