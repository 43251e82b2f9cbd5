"""Layout of the column on IHP SG13G2: a laygo2 technology (tech), the kit's PCells' geometry
(pcells), rows, rings and a channel router (cellgen), the col_tile generator (generate), the JSON
export (export) and the KLayout drawing script (draw_klayout)."""
