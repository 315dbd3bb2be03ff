# Deliberately poor placement for the placement test: each branch side by side.
set bottoms {
D m m m 1 1 1 2 2 2 3 3 3 4 4 4 D
}
set tops {
D m m m m 1 1 1 1 2 2 2 2 3 3 3 3 4 4 4 4 D
}
