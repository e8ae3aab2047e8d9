# ------------------------------------------------------------------------------
# tests/cases/latchup/cases.toml    small layouts for layout/latchup.py
# ------------------------------------------------------------------------------

# Boxes are x1, y1, x2, y2 in um. nactiv is drawn on Activ alone, each tie on
# Activ and pSD, each well on NWell. parts is how many parts of N+Activ lie
# more than 20 um from a tie; farthest is the greatest distance, in um, from
# a part of N+Activ to its nearest tie (worked out by hand from the boxes).

[[case]]
name     = "tie_beside"
about    = "a tie 2 um beside a 10 um square"
nactiv   = [[0, 0, 10, 10]]
ties     = [[12, 0, 13, 10]]
parts    = 0
farthest = 12.0

[[case]]
name     = "long_shape"
about    = "one end of a 40 um strip beside a tie; the kit's deck passes a shape that a tie's reach touches"
nactiv   = [[0, 0, 40, 2]]
ties     = [[-2, 0, -1, 2]]
parts    = 1
farthest = 41.0

[[case]]
name     = "square_under"
about    = "19.9 um straight across to a tie, from the square's far edge"
nactiv   = [[0, 0, 1, 1]]
ties     = [[19.9, 0, 20.9, 1]]
parts    = 0
farthest = 19.9

[[case]]
name     = "square_over"
about    = "20.1 um straight across to a tie, from the square's far edge"
nactiv   = [[0, 0, 1, 1]]
ties     = [[20.1, 0, 21.1, 1]]
parts    = 1
farthest = 20.1

[[case]]
name     = "diagonal"
about    = "15 um apart in x and in y, so 21.2 um at the near corner; a square reach of 20 um would take it in"
nactiv   = [[0, 0, 1, 1]]
ties     = [[16, 16, 17, 17]]
parts    = 1
farthest = 22.63

[[case]]
name     = "in_nwell"
about    = "N+Activ in NWell is a well tie, not under LU.b"
nactiv   = [[0, 0, 10, 10]]
ties     = [[50, 0, 51, 1]]
nwell    = [[-1, -1, 11, 11]]
parts    = 0
farthest = 0.0

[[case]]
name     = "no_tie"
about    = "N+Activ and no tie at all"
nactiv   = [[0, 0, 10, 10]]
ties     = []
parts    = 1
farthest = inf
