"""The VREF met2 track across a cell drawn column by column (vref_gen)."""

VREF_TRACK = (535, 845)       # met2 0.31 tall, centred on the hd met2 track at y = 0.69; holds a via2 (M2M3_PR_R)


def vref_track(c):
    c.m2_h(0, c.width, *VREF_TRACK)
    c.pin("VREF", "met2", rect=(0, VREF_TRACK[0], c.width, VREF_TRACK[1]))
