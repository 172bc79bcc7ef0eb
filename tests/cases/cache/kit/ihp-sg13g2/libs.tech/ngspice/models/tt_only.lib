* typical-only parameters
