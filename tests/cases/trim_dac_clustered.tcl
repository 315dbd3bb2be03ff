# PLACEMENT
# every bit in one clump at the top left corner of the core
set placement {
D D D D D D D D D D D D D
D 4 4 4 4 2 b b b b b b D
D 4 4 4 4 2 b b b b b s D
D 4 4 4 4 2 s b s s b s D
D 4 4 4 4 2 s b s s b s D
D 3 3 3 3 s b s s b s s D
D 3 3 3 3 t b s s b s s D
D 1 1 0 h b s s b s s b D
D s s b s s b s s b s s D
D b s s b s s b s s b s D
D s b s s b s s b s s b D
D s s b s s b s s b s s D
D D D D D D D D D D D D D
}
