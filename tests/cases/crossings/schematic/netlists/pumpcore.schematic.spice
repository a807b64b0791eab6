* pumpcore
