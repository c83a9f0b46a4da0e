"""mirquad: bench, measurement and model code of the mirquad clock IP."""
