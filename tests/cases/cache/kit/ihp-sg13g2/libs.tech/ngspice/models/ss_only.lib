* slow-only parameters
