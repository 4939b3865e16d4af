# Requests to the model

The logic designer writes requests here; the model's answers follow each one.
