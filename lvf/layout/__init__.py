"""The project's own layout: one tech table (tech.py) and device primitives drawn with klayout.db (prims.py).

Nothing here loads the kit's PCells or copies kit cells: every shape is drawn from the rule values
in tech.RULES, which were read from the kit's Magic tech file and KLayout decks.
"""
