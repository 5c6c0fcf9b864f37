"""ember-carry standard cells for IHP SG13G2."""
