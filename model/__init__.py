"""Plarx loop model: filter synthesis (filter.py) and the linear loop (loop.py).

Each function gives in its docstring the equation it implements and its source, mostly the top-down
PLL method (/work/shared/references/top-down-pll-design-methodology.txt, cited as "the method").
"""
