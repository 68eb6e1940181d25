kind = "models"
