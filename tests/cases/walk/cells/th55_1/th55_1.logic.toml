set = "A&B&C&D&E"
