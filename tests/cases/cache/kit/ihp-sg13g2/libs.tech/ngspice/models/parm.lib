* shared parameters
