set = "A&B&C&E"
