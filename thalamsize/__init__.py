"""thalamsize: sizing, netlists, layout and sign-off of the retina edge-detection column on IHP SG13G2."""

KIT = "ihp-sg13g2"
