# Fixed points that the unseen-point check adds to inv_4's drawn ones, [transition_ns, load_pf].
# They are the three cell_fall points that missed the 5 % or 2 ps bound on the kit's 7x7 axes, from the
# probe described in the repair issue "inv_4's fresh tables miss the bound between grid points".
points = [
  [0.444, 0.01161],
  [0.593, 0.01117],
  [0.579, 0.01196],
]
