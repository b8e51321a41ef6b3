kind = "models"
name = 
