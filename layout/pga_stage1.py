# ------------------------------------------------------------------------------
# pga_stage1.py    drawn stage 1 of the PGA channel
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gain_stage

# ------------------------------------------------------------------------------
# Segments and switches, sizes as in design/pga_stage1.spice
# ------------------------------------------------------------------------------

DEVICE_TABLE = """
xrd1    rppd   4u     5.80u   -
xs1     nmos   24u    0.13u   2
xrd2    rppd   5u     4.58u   -
xs2     nmos   38u    0.13u   4
xrd3    rppd   8u     4.23u   -
xs3     nmos   66u    0.13u   6
xrd4    rppd   10u    2.48u   -
xs4     nmos   138u   0.13u   12
xrd5    rppd   20u    1.24u   -
xs5     nmos   210u   0.13u   21
"""

gain_stage.Stage("pga_stage1", DEVICE_TABLE).finish()
