"""Layout of the column on IHP SG13G2 with laygo2 and the kit's SG13_dev PCells: one floorplan file a
cell (col_tile.py, col_bias.py), drawn by generate.py."""
