set = "(A&B)|(B&C)|(A&D)"
