set = "A&B&C&D"
