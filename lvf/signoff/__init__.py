"""Sign-off checks of the project's layout: DRC (drc.py) with Magic, the kit's KLayout deck and own checks."""
